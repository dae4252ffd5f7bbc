* OTA operating point at the ends of the output swing

.include ../spice/bank_ratios.inc
.param swing=1
.param outp_target={0.8 + 0.25*swing}
.param outn_target={0.8 - 0.25*swing}

* bank at the corner's reference with four channels on and channel 1 boosted:
* output 1 biases channel 1's OTA and output 2 channel 2's, the others sink
* from the supply
Vdd vdd 0 {vdd}
Iref vdd iref {iref}
xbank iref ibias1 ibias2 ibias3 ibias4 vdd vdd vdd vdd vdd 0 0 0 vdd 0 bias_bank k1={k1} k2={k2}
Rspare3 ibias3 vdd 1k
Rspare4 ibias4 vdd 1k

* The loop holds outp at 1.05 V and outn at 0.55 V (swing = 1), as the SHA does in hold at
* full scale. The AC sources sit inside the loop, so the gain is read from the OTA's own pins.
Einn1 inn_loop1 0 vol='0.8 + V(outp1) - outp_target'
Einp1 inp_loop1 0 vol='0.8 + V(outn1) - outn_target'
Vacn1 inn1 inn_loop1 dc 0 ac 0.5 180
Vacp1 inp1 inp_loop1 dc 0 ac 0.5
Ecm1 cmctl1 0 vol='V(cmref1) + 0.5*(V(outp1) + V(outn1)) - 0.8'
Xota1 inp1 inn1 outp1 outn1 cmctl1 cmref1 ibias1 vdd 0 ota

Einn2 inn_loop2 0 vol='0.8 + V(outp2) - outp_target'
Einp2 inp_loop2 0 vol='0.8 + V(outn2) - outn_target'
Vacn2 inn2 inn_loop2 dc 0 ac 0.5 180
Vacp2 inp2 inp_loop2 dc 0 ac 0.5
Ecm2 cmctl2 0 vol='V(cmref2) + 0.5*(V(outp2) + V(outn2)) - 0.8'
Xota2 inp2 inn2 outp2 outn2 cmctl2 cmref2 ibias2 vdd 0 ota

.control
set num_threads=1
op

* Vds - Vdsat of every signal device, channel 1's OTA and channel 2's
let margins = vector(22)

let bias1_ua = abs(@m.xota1.xm12.msky130_fd_pr__pfet_01v8[id]) * 1e6
echo channel 1: bias $&bias1_ua uA at $&v(ibias1) V, outputs $&v(outp1) V and $&v(outn1) V
echo device  role                   Vds - Vdsat in V
let margin = abs(@m.xota1.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - @m.xota1.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let margins[0] = margin
echo M1      input, outn side       $&margin
let margin = abs(@m.xota1.xm2.msky130_fd_pr__nfet_01v8_lvt[vds]) - @m.xota1.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let margins[1] = margin
echo M2      input, outp side       $&margin
let margin = abs(@m.xota1.xm3.msky130_fd_pr__nfet_01v8[vds]) - @m.xota1.xm3.msky130_fd_pr__nfet_01v8[vdsat]
let margins[2] = margin
echo M3      tail                   $&margin
let margin = abs(@m.xota1.xm4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota1.xm4.msky130_fd_pr__pfet_01v8[vdsat])
let margins[3] = margin
echo M4      fold source, outp      $&margin
let margin = abs(@m.xota1.xm5.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota1.xm5.msky130_fd_pr__pfet_01v8[vdsat])
let margins[4] = margin
echo M5      fold source, outn      $&margin
let margin = abs(@m.xota1.xm6.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota1.xm6.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margins[5] = margin
echo M6      PMOS cascode, outp     $&margin
let margin = abs(@m.xota1.xm7.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota1.xm7.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margins[6] = margin
echo M7      PMOS cascode, outn     $&margin
let margin = abs(@m.xota1.xm8.msky130_fd_pr__nfet_01v8[vds]) - @m.xota1.xm8.msky130_fd_pr__nfet_01v8[vdsat]
let margins[7] = margin
echo M8      NMOS cascode, outp     $&margin
let margin = abs(@m.xota1.xm9.msky130_fd_pr__nfet_01v8[vds]) - @m.xota1.xm9.msky130_fd_pr__nfet_01v8[vdsat]
let margins[8] = margin
echo M9      NMOS cascode, outn     $&margin
let margin = abs(@m.xota1.xm10.msky130_fd_pr__nfet_01v8[vds]) - @m.xota1.xm10.msky130_fd_pr__nfet_01v8[vdsat]
let margins[9] = margin
echo M10     sink, outp             $&margin
let margin = abs(@m.xota1.xm11.msky130_fd_pr__nfet_01v8[vds]) - @m.xota1.xm11.msky130_fd_pr__nfet_01v8[vdsat]
let margins[10] = margin
echo M11     sink, outn             $&margin

let bias2_ua = abs(@m.xota2.xm12.msky130_fd_pr__pfet_01v8[id]) * 1e6
echo channel 2: bias $&bias2_ua uA at $&v(ibias2) V, outputs $&v(outp2) V and $&v(outn2) V
echo device  role                   Vds - Vdsat in V
let margin = abs(@m.xota2.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - @m.xota2.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let margins[11] = margin
echo M1      input, outn side       $&margin
let margin = abs(@m.xota2.xm2.msky130_fd_pr__nfet_01v8_lvt[vds]) - @m.xota2.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let margins[12] = margin
echo M2      input, outp side       $&margin
let margin = abs(@m.xota2.xm3.msky130_fd_pr__nfet_01v8[vds]) - @m.xota2.xm3.msky130_fd_pr__nfet_01v8[vdsat]
let margins[13] = margin
echo M3      tail                   $&margin
let margin = abs(@m.xota2.xm4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota2.xm4.msky130_fd_pr__pfet_01v8[vdsat])
let margins[14] = margin
echo M4      fold source, outp      $&margin
let margin = abs(@m.xota2.xm5.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota2.xm5.msky130_fd_pr__pfet_01v8[vdsat])
let margins[15] = margin
echo M5      fold source, outn      $&margin
let margin = abs(@m.xota2.xm6.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota2.xm6.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margins[16] = margin
echo M6      PMOS cascode, outp     $&margin
let margin = abs(@m.xota2.xm7.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota2.xm7.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margins[17] = margin
echo M7      PMOS cascode, outn     $&margin
let margin = abs(@m.xota2.xm8.msky130_fd_pr__nfet_01v8[vds]) - @m.xota2.xm8.msky130_fd_pr__nfet_01v8[vdsat]
let margins[18] = margin
echo M8      NMOS cascode, outp     $&margin
let margin = abs(@m.xota2.xm9.msky130_fd_pr__nfet_01v8[vds]) - @m.xota2.xm9.msky130_fd_pr__nfet_01v8[vdsat]
let margins[19] = margin
echo M9      NMOS cascode, outn     $&margin
let margin = abs(@m.xota2.xm10.msky130_fd_pr__nfet_01v8[vds]) - @m.xota2.xm10.msky130_fd_pr__nfet_01v8[vdsat]
let margins[20] = margin
echo M10     sink, outp             $&margin
let margin = abs(@m.xota2.xm11.msky130_fd_pr__nfet_01v8[vds]) - @m.xota2.xm11.msky130_fd_pr__nfet_01v8[vdsat]
let margins[21] = margin
echo M11     sink, outn             $&margin
let margin_min = minimum(margins) * 1000
echo margin_min_mv = $&margin_min

* DC gain at both ends of the swing, both channels
* A failed step leaves gain_db at -1000 dB, so the figure fails rather than go missing.
set gain_min = 1000
set gains = ( )
foreach swing 1 -1
  alterparam swing = $swing
  reset
  op
  let error1 = abs(v(outp1) - v(outn1) - 0.5*$swing)
  let error2 = abs(v(outp2) - v(outn2) - 0.5*$swing)
  if error1 > 5m or error2 > 5m
    echo the loop missed the swing end $swing: outputs $&v(outp1) V and $&v(outn1) V, $&v(outp2) V and $&v(outn2) V
    quit 1
  end
  ac lin 1 1 1
  let gain1_db = -1000
  let gain2_db = -1000
  let gain1_db = db((v(outp1) - v(outn1)) / (v(inp1) - v(inn1)))
  let gain2_db = db((v(outp2) - v(outn2)) / (v(inp2) - v(inn2)))
  echo swing end $swing: differential gain $&gain1_db dB on channel 1 and $&gain2_db dB on channel 2 at 1 Hz
  set gains = ( $gains "$&gain1_db" "$&gain2_db" )
  if gain1_db < $gain_min
    set gain_min = "$&gain1_db"
  end
  if gain2_db < $gain_min
    set gain_min = "$&gain2_db"
  end
end

if $#gains < 4
  echo the gain was not measured at both ends of the swing on both channels
  quit 1
end
echo gain_min_db = $gain_min
.endc
.end
