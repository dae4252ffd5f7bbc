* OTA biased from the bank: transfer curve, pin capacitance, fold pole, and input against output swing
* The model bench puts the corner's header and the cells in front of this deck.

.param ratio=7 output=1 swing=0 closed=0
.param outp_target={0.8 + 0.25*swing}
.param outn_target={0.8 - 0.25*swing}

* Bank at the ratio on the output that the OTA takes (1 or 4), the other
* output sinking from the supply. The taken output gets one unit of its own
* and a boost group of ratio - 1 units. With its whole ratio in its own group
* behind one switch, nearly every point of the DC sweep needed gmin stepping
* and the sweeps took six times as long, for the same figures.
Vdd vdd 0 {vdd}
Iref vdd iref {iref}

* A gmin of 0.1 nS lets Newton take each DC point from the last one, where the
* default needed gmin stepping at most points and took up to five times as
* long. The transconductance and the output current move in the fifth digit.
.option gmin=1e-10

Vfirst1 first1 0 {output == 1 ? vdd : 0}
Vfirst4 first4 0 {output == 4 ? vdd : 0}
xbank iref ibias1 ibias_unused2 ibias_unused3 ibias4 vdd vdd vdd vdd first1 0 0 first4 vdd 0 bias_bank
+ k1={ratio} k2=1
Rtake1 ibias1 ibias 'output == 1 ? 1m : 1e12'
Rtake4 ibias4 ibias 'output == 4 ? 1m : 1e12'
Rleave1 ibias1 vdd 'output == 1 ? 1e12 : 1k'
Rleave4 ibias4 vdd 'output == 4 ? 1e12 : 1k'
Rdummy2 ibias_unused2 vdd 1k
Rdummy3 ibias_unused3 vdd 1k

* Open: the outputs are held at vcm, the differential input is swept, and a
* high-gain common-mode loop nulls the outputs' common current.
* Closed: the outputs float, and the inputs follow them so that the outputs
* sit at the swing's targets, as the SHA holds them.
Vid vid 0 0 ac 1
Vsense_p inp_drive inp 0
Vsense_n inn_drive inn 0
Einp inp_drive 0 vol='closed ? 0.8 + V(outn) - outn_target : 0.8 + 0.5*V(vid)'
Einn inn_drive 0 vol='closed ? 0.8 + V(outp) - outp_target : 0.8 - 0.5*V(vid)'
Rjoin_p outp force_p 'closed ? 1e12 : 1e-3'
Rjoin_n outn force_n 'closed ? 1e12 : 1e-3'
Vforce_p force_p common 0 ac 0.5
Vforce_n force_n common 0 ac -0.5
Vcommon common 0 0.8
Hcm cmctl_open cmref Vcommon 1e6
Ecm_closed cmctl_closed 0 vol='V(cmref) + 20*(0.5*(V(outp) + V(outn)) - 0.8)'
Ecm cmctl 0 vol='closed ? V(cmctl_closed) : V(cmctl_open)'
Xota inp inn outp outn cmctl cmref ibias vdd 0 ota

.control
set num_threads=1

* open: transfer curve, gm, output current, pin capacitance and the fold pole
foreach k $model_ratios
  alterparam ratio = $k
  alterparam output = $model_output
  alterparam closed = 0
  reset
  * 10 mV steps, because under the sign-off's HSPICE-compatible settings each
  * point of this loop needs gmin stepping, about 60 ms of a core
  dc Vid -0.5 0.5 0.01
  let idiff = (i(Vforce_n) - i(Vforce_p)) / 2
  let gm_curve = deriv(idiff)
  let middle = floor(length(idiff) / 2)
  let gm = gm_curve[middle]
  let imax = vecmax(abs(idiff))
  echo ota ratio $k gm $&gm imax $&imax
  set wr_singlescale
  set wr_vecnames
  wrdata ota_curve_$model_output_$k idiff

  * Differential pin capacitance a side at 10 MHz, from the source currents
  alter Vid ac = 0
  alter Vforce_p ac = 0.5
  alter Vforce_n ac = -0.5
  ac lin 1 10Meg 10Meg
  let c_out = -imag(i(Vforce_p)) / (2*pi*10e6*0.5)
  echo ota ratio $k c_out $&c_out
  alter Vforce_p ac = 0
  alter Vforce_n ac = 0
  alter Vid ac = 1
  ac lin 1 10Meg 10Meg
  let c_in = imag(i(Vsense_p)) / (2*pi*10e6*0.5)
  echo ota ratio $k c_in $&c_in

  * The transconductance over frequency, for the fold pole's fit
  ac dec 20 100k 2G
  let g_ac = (i(Vforce_p) - i(Vforce_n)) / 2
  let g_real = real(g_ac)
  let g_imag = imag(g_ac)
  wrdata ota_gm_$model_output_$k g_real g_imag
  alter Vforce_p ac = 0.5
  alter Vforce_n ac = -0.5
  alter Vid ac = 0
end

* closed: differential input against differential output over the swing
foreach k $model_ratios_swing
  alterparam ratio = $k
  alterparam output = $model_output
  alterparam closed = 1
  foreach s -1 -0.75 -0.5 -0.25 0 0.25 0.5 0.75 1
    alterparam swing = $s
    reset
    op
    let vout = v(outp) - v(outn)
    let vin = v(inp) - v(inn)
    echo ota ratio $k swing $s vout $&vout vin $&vin
  end
end
.endc
.end
