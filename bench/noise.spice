* SHA noise in hold with the output mux and the converter load

.include ../spice/bank_ratios.inc
.param channel=1
.param ibias_value={(channel == 1 ? k1 : k2)*iref}
.param load_on=1

.include sha_hold.inc
Vjoin_p outp_ota outp 0
Vjoin_n outn_ota outn 0

* Input at mid-scale, the noise analysis input
Vinp front_p 0 0.8 ac 1
Vinn front_n 0 0.8

* Temperature for kT
Btemp temperature 0 v=temper

.control
set num_threads=1
set worst = -1
set poly_ok = 1

foreach channel 1 4
  alterparam channel = $channel
  reset
  op
  let kt = 1.380649e-23*(v(temperature) + 273.15)
  set kt_value = "$&kt"
  noise v(load_p, load_n) Vinp dec 20 1k 10G 1
  if length(onoise_total) < 1
    echo the noise analysis gave no result
    quit 1
  end
  let hold_v2 = onoise_total^2
  let sampled_v2 = 2*$kt_value/3e-12
  let total_uv = sqrt(hold_v2 + sampled_v2)*1e6
  let hold_uv = onoise_total*1e6
  let sampled_uv = sqrt(sampled_v2)*1e6
  echo estimate at channel $channel: hold $&hold_uv uV rms from .noise at the load, 1 kHz to 10 GHz, sampled 2kT/Cs $&sampled_uv uV rms, total $&total_uv uV rms

  * Contributions by block
  * A device vector that is missing means a cell changed, so the bench stops rather than
  * print a partial sum. Noise values are never negative, so -1 marks a failed lookup.
  let missing = 0
  let mux_v2 = 0
  set nfet = ".msky130_fd_pr__nfet_01v8_lvt"
  set pfet = ".msky130_fd_pr__pfet_01v8_lvt"
  foreach branch 1p 1n 2p 2n 3p 3n 4p 4n
    foreach device xmn$branch$nfet xmdn$branch$nfet xmp$branch$pfet xmdp$branch$pfet
      let term = -1
      let term = onoise_total.m.xmux.$device
      if term < 0
        let missing = missing + 1
      else
        let mux_v2 = mux_v2 + term^2
      end
    end
  end

  let ota_v2 = 0
  foreach device xm1.msky130_fd_pr__nfet_01v8_lvt xm2.msky130_fd_pr__nfet_01v8_lvt xm3.msky130_fd_pr__nfet_01v8 xm4.msky130_fd_pr__pfet_01v8 xm5.msky130_fd_pr__pfet_01v8 xm6.msky130_fd_pr__pfet_01v8_lvt xm7.msky130_fd_pr__pfet_01v8_lvt xm8.msky130_fd_pr__nfet_01v8 xm9.msky130_fd_pr__nfet_01v8 xm10.msky130_fd_pr__nfet_01v8 xm11.msky130_fd_pr__nfet_01v8 xm12.msky130_fd_pr__pfet_01v8 xm13.msky130_fd_pr__pfet_01v8_lvt xm14.msky130_fd_pr__pfet_01v8 xm15.msky130_fd_pr__nfet_01v8 xm16.msky130_fd_pr__pfet_01v8 xm17.msky130_fd_pr__nfet_01v8 xm18.msky130_fd_pr__nfet_01v8 xm19.msky130_fd_pr__pfet_01v8_lvt xm20.msky130_fd_pr__pfet_01v8 xm21.msky130_fd_pr__pfet_01v8_lvt xm22.msky130_fd_pr__nfet_01v8 xm23.msky130_fd_pr__nfet_01v8
    let term = -1
    let term = onoise_total.m.xota.$device
    if term < 0
      let missing = missing + 1
    else
      let ota_v2 = ota_v2 + term^2
    end
  end

  * The p1 switches are open in hold, so the pads reach the output only through their
  * capacitance. Their track-phase noise is part of the sampled 2kT/Cs term.
  let pad_v2 = 0
  foreach resistor xpadp.xr1.rhead xpadp.xr1.rbody xpadn.xr1.rhead xpadn.xr1.rbody
    let term = -1
    let term = onoise_total_r.$resistor
    if term < 0
      let missing = missing + 1
    else
      let pad_v2 = pad_v2 + term^2
    end
    if term <= 0
      echo poly resistor $resistor shows no noise at channel $channel
      set poly_ok = 0
    end
  end

  if missing > 0
    echo $&missing device noise vectors are missing at channel $channel
    quit 1
  end
  let rest_v2 = hold_v2 - mux_v2 - ota_v2 - pad_v2
  if rest_v2 < 0
    let rest_v2 = 0
  end
  let pad_uv = sqrt(pad_v2)*1e6
  let mux_uv = sqrt(mux_v2)*1e6
  let ota_uv = sqrt(ota_v2)*1e6
  let rest_uv = sqrt(rest_v2)*1e6
  echo hold noise at the load by block at channel $channel, uV rms
  echo   pad resistors $&pad_uv
  echo   mux switches $&mux_uv
  echo   OTA $&ota_uv
  echo   the rest (SHA and CMFB switches, bench sources) $&rest_uv

  if total_uv > $worst
    set worst = "$&total_uv"
    set worst_pad = "$&pad_uv"
    set worst_mux = "$&mux_uv"
    set worst_ota = "$&ota_uv"
  end
end

* The hold output is unity-gain to the input, so output noise at the load is read as input-referred.
if $worst < 0
  echo no noise figure was measured
  quit 1
end
echo estimate: in_uv is .noise in hold plus sampled 2kT/Cs, not a noise transient
echo in_uv = $worst
echo pad_uv = $worst_pad
echo mux_uv = $worst_mux
echo ota_uv = $worst_ota
echo poly_noise_ok = $poly_ok
.endc
.end
