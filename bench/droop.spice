* SHA droop in hold with the output mux closed onto the converter load

.include ../spice/bank_ratios.inc
.param ibias_value={k1*iref}
.param tr=0.3n
.param t_hold=20n

* Supplies and references
Vdd vdd 0 {vdd}
Vcm vcm_source 0 0.8
Rcm vcm_source vcm 10
Ib ibias 0 {ibias_value}
Rib ibias 0 5Meg
Cib ibias 0 50f

* Phases: p1p falls, p1 falls 1 ns later, p2 rises 1 ns after that, then the mux closes
Vp1p p1p_source 0 pwl(0 {vdd} {t_hold} {vdd} {t_hold+tr} 0)
Vp1pb p1pb_source 0 pwl(0 0 {t_hold} 0 {t_hold+tr} {vdd})
Vp1 p1_source 0 pwl(0 {vdd} {t_hold+1n} {vdd} {t_hold+1n+tr} 0)
Vp1b p1b_source 0 pwl(0 0 {t_hold+1n} 0 {t_hold+1n+tr} {vdd})
Vp2 p2_source 0 pwl(0 0 {t_hold+2n} 0 {t_hold+2n+tr} {vdd})
Vp2b p2b_source 0 pwl(0 {vdd} {t_hold+2n} {vdd} {t_hold+2n+tr} 0)
Ven en_source 0 pwl(0 0 {t_hold+3n} 0 {t_hold+3n+tr} {vdd})
Venb enb_source 0 pwl(0 {vdd} {t_hold+3n} {vdd} {t_hold+3n+tr} 0)
Rp1p p1p_source p1p 100
Rp1pb p1pb_source p1pb 100
Rp1 p1_source p1 100
Rp1b p1b_source p1b 100
Rp2 p2_source p2 100
Rp2b p2b_source p2b 100
Ren en_source en 100
Renb enb_source enb 100
Cp1p p1p 0 50f
Cp1pb p1pb 0 50f
Cp1 p1 0 50f
Cp1b p1b 0 50f
Cp2 p2 0 50f
Cp2b p2b 0 50f
Cen en 0 20f
Cenb enb 0 20f

* Full-scale input through the front end and the pads
Vinp front_p 0 1.05
Vinn front_n 0 0.55
Rfp front_p pin_p 500
Rfn front_n pin_n 500
Xpadp pin_p inp vdd 0 pad
Xpadn pin_n inn vdd 0 pad

Xsha inp inn outp outn vcm ibias p1p p1pb p1 p1b p2 p2b vdd 0 sha

* Output mux, the SHA on input 1 and the other inputs parked at vcm
Xmux outp outn vcm vcm vcm vcm vcm vcm en enb 0 vdd 0 vdd 0 vdd load_p load_n vdd 0 outmux

* Wire loads as estimated in the top netlist
Cwire_outp outp 0 15f
Cwire_outn outn 0 15f
Cwire_load_p load_p 0 50f
Cwire_load_n load_n 0 50f

* Converter load, left at the opposite full scale
Xload_p load_p 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
Xload_n load_n 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
.ic v(load_p)=0.55 v(load_n)=1.05

.control
set num_threads=1
save outp outn load_p load_n
tran 0.1n 720n

* meas keeps only seven digits, so read the held output from a linearized vector
linearize outp outn load_p load_n
let held = v(outp) - v(outn)
let first = 3000
let last = 7000
if length(held) < 7001
  echo the transient stopped early
  quit 1
end
let t_first = time[first]
let t_last = time[last]
let v_first = held[first]
let v_last = held[last]
let load_last = v(load_p)[last] - v(load_n)[last]
let droop = abs(v_last - v_first)*1e6
let outp_move = (v(outp)[last] - v(outp)[first])*1e6
echo outp alone moved $&outp_move uV, which is common mode and leaves the held difference
echo held output $&v_first V at $&t_first s and $&v_last V at $&t_last s, load $&load_last V
echo droop_uv = $&droop
.endc
.end
