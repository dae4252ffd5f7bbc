* OTA operating point at the ends of the output swing

.include ../spice/bank_ratios.inc
.param ibias_value={k1*iref}
.param swing=1
.param outp_target={0.8 + 0.25*swing}
.param outn_target={0.8 - 0.25*swing}

Vdd vdd 0 {vdd}
Ib ibias 0 {ibias_value}
Rib ibias 0 5Meg

* The loop holds outp at 1.05 V and outn at 0.55 V (swing = 1), as the SHA does in hold at
* full scale. The AC sources sit inside the loop, so the gain is read from the OTA's own pins.
Einn inn_loop 0 vol='0.8 + V(outp) - outp_target'
Einp inp_loop 0 vol='0.8 + V(outn) - outn_target'
Vacn inn inn_loop dc 0 ac 0.5 180
Vacp inp inp_loop dc 0 ac 0.5
Ecm cmctl 0 vol='V(cmref) + 0.5*(V(outp) + V(outn)) - 0.8'
Xota inp inn outp outn cmctl cmref ibias vdd 0 ota

.control
set num_threads=1
op
let m1 = abs(@m.xota.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - @m.xota.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m2 = abs(@m.xota.xm2.msky130_fd_pr__nfet_01v8_lvt[vds]) - @m.xota.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m3 = abs(@m.xota.xm3.msky130_fd_pr__nfet_01v8[vds]) - @m.xota.xm3.msky130_fd_pr__nfet_01v8[vdsat]
let m4 = abs(@m.xota.xm4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xm4.msky130_fd_pr__pfet_01v8[vdsat])
let m5 = abs(@m.xota.xm5.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xm5.msky130_fd_pr__pfet_01v8[vdsat])
let m6 = abs(@m.xota.xm6.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xm6.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m7 = abs(@m.xota.xm7.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xm7.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m8 = abs(@m.xota.xm8.msky130_fd_pr__nfet_01v8[vds]) - @m.xota.xm8.msky130_fd_pr__nfet_01v8[vdsat]
let m9 = abs(@m.xota.xm9.msky130_fd_pr__nfet_01v8[vds]) - @m.xota.xm9.msky130_fd_pr__nfet_01v8[vdsat]
let m10 = abs(@m.xota.xm10.msky130_fd_pr__nfet_01v8[vds]) - @m.xota.xm10.msky130_fd_pr__nfet_01v8[vdsat]
let m11 = abs(@m.xota.xm11.msky130_fd_pr__nfet_01v8[vds]) - @m.xota.xm11.msky130_fd_pr__nfet_01v8[vdsat]

echo outputs $&v(outp) V and $&v(outn) V, cmctl $&v(cmctl) V, cmref $&v(cmref) V
echo device  role                   Vds - Vdsat in V
echo M1      input, outn side       $&m1
echo M2      input, outp side       $&m2
echo M3      tail                   $&m3
echo M4      fold source, outp      $&m4
echo M5      fold source, outn      $&m5
echo M6      PMOS cascode, outp     $&m6
echo M7      PMOS cascode, outn     $&m7
echo M8      NMOS cascode, outp     $&m8
echo M9      NMOS cascode, outn     $&m9
echo M10     sink, outp             $&m10
echo M11     sink, outn             $&m11

let margins = vector(11)
let margins[0] = m1
let margins[1] = m2
let margins[2] = m3
let margins[3] = m4
let margins[4] = m5
let margins[5] = m6
let margins[6] = m7
let margins[7] = m8
let margins[8] = m9
let margins[9] = m10
let margins[10] = m11
let margin_min = minimum(margins)*1000
echo margin_min_mv = $&margin_min

* DC gain at both ends of the swing
* A failed step leaves gain_db at -1000 dB, so the figure fails rather than go missing.
set gain_min = 1000
set gains = ( )
foreach swing 1 -1
  alterparam swing = $swing
  reset
  op
  let outp_dc = v(outp)
  let outn_dc = v(outn)
  let error = abs(outp_dc - outn_dc - 0.5*$swing)
  if error > 5m
    echo the loop missed the swing end $swing: outputs $&outp_dc V and $&outn_dc V
    quit 1
  end
  set outp_text = "$&outp_dc"
  set outn_text = "$&outn_dc"
  ac lin 1 1 1
  let gain_db = -1000
  let gain = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
  let gain_db = gain
  echo outputs $outp_text V and $outn_text V: differential gain $&gain_db dB at 1 Hz
  set gains = ( $gains "$&gain_db" )
  if gain_db < $gain_min
    set gain_min = "$&gain_db"
  end
end

if $#gains < 2
  echo the gain was not measured at both ends of the swing
  quit 1
end
echo gain_min_db = $gain_min
.endc
.end
