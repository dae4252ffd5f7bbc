* SHA loop gain in hold, differential and common-mode loops

.include ../spice/bank_ratios.inc
.param channel=1
.param ibias_value={(channel == 1 ? k1 : k2)*iref}
.param load_on=1

.include sha_hold.inc

* Input at mid-scale
Vinp front_p 0 0.8
Vinn front_n 0 0.8

* Loop probes: series voltage and shunt current injection on each side
Vprobe_p outp outp_ota 0
Vprobe_n outn outn_ota 0
Iprobe_p 0 outp 0
Iprobe_n 0 outn 0

.control
set num_threads=1
set dm_worst = 1000
set cm_worst = 1000
set failures = 0

foreach channel 1 4
  foreach load 1 0
    alterparam channel = $channel
    alterparam load_on = $load
    reset

    * differential, voltage then current injection
    alter @vprobe_p[acmag] = 1
    alter @vprobe_n[acmag] = 1
    alter @vprobe_n[acphase] = 180
    alter @iprobe_p[acmag] = 0
    alter @iprobe_n[acmag] = 0
    ac dec 40 10k 10G
    set run_dv = $curplot
    let va = v(outp_ota) - v(outn_ota)
    let vb = v(outp) - v(outn)

    alter @vprobe_p[acmag] = 0
    alter @vprobe_n[acmag] = 0
    alter @iprobe_p[acmag] = 1
    alter @iprobe_n[acmag] = 1
    alter @iprobe_n[acphase] = 180
    ac dec 40 10k 10G
    set run_di = $curplot
    let ia = -(i(vprobe_p) - i(vprobe_n))
    let ib = ia + 2

    * common mode, voltage then current injection
    alter @iprobe_p[acmag] = 0
    alter @iprobe_n[acmag] = 0
    alter @vprobe_p[acmag] = 1
    alter @vprobe_n[acmag] = 1
    alter @vprobe_n[acphase] = 0
    ac dec 40 10k 10G
    set run_cv = $curplot
    let va = v(outp_ota) + v(outn_ota)
    let vb = v(outp) + v(outn)

    alter @vprobe_p[acmag] = 0
    alter @vprobe_n[acmag] = 0
    alter @iprobe_p[acmag] = 1
    alter @iprobe_n[acmag] = 1
    alter @iprobe_n[acphase] = 0
    ac dec 40 10k 10G
    set run_ci = $curplot
    let ia = -(i(vprobe_p) + i(vprobe_n))
    let ib = ia + 2

    * Tian's loop gain and margins
    let tv = -{$run_dv}.va / {$run_dv}.vb
    let ti = -{$run_di}.ia / {$run_di}.ib
    let loop_dm = (tv*ti - 1) / (tv + ti + 2)
    let tv = -{$run_cv}.va / {$run_cv}.vb
    let ti = -{$run_ci}.ia / {$run_ci}.ib
    let loop_cm = (tv*ti - 1) / (tv + ti + 2)
    let dm_db = db(loop_dm)
    let cm_db = db(loop_cm)
    let dm_phase = 180 + cph(loop_dm)*180/pi
    let cm_phase = 180 + cph(loop_cm)*180/pi

    let dm_ugf = -1
    let cm_ugf = -1
    let dm_pm = -1000
    let cm_pm = -1000
    meas ac dm_ugf when dm_db=0 fall=1
    meas ac cm_ugf when cm_db=0 fall=1
    if dm_ugf > 0
      meas ac dm_pm find dm_phase at=dm_ugf
    end
    if cm_ugf > 0
      meas ac cm_pm find cm_phase at=cm_ugf
    end
    if dm_pm < -999
      set failures = 1
    end
    if cm_pm < -999
      set failures = 1
    end
    let dm_dc_db = dm_db[0]
    let cm_dc_db = cm_db[0]
    echo case channel $channel load $load: dm $&dm_dc_db dB, ugf $&dm_ugf Hz, pm $&dm_pm deg; cm $&cm_dc_db dB, ugf $&cm_ugf Hz, pm $&cm_pm deg
    if dm_pm < $dm_worst
      set dm_worst = "$&dm_pm"
    end
    if cm_pm < $cm_worst
      set cm_worst = "$&cm_pm"
    end
    destroy $run_dv $run_di $run_cv $run_ci
  end
end

if $failures > 0
  echo a loop gain never crossed 0 dB
  quit 1
end
echo dm_pm_deg = $dm_worst
echo cm_pm_deg = $cm_worst
.endc
.end
