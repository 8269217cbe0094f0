* loop gains at codes 0, 128 and 255, for a deck whose xdut drives node code and closes the tia's
* loop through vbreakp (fbp to OUTP) and vbreakn (fbn to OUTN). Those two sources inject the test
* voltage and izp, izn the test current, so no inner device of the tia is named.

* every ac analysis solves the operating point again from a cold start, where Newton, gmin and
* source stepping mostly fail before a pseudo-transient finds it, so the pseudo-transient goes first.
* It runs 40 us, since after 10 us the common-mode integrator is still half a millivolt away.
.option klu

izp 0 xdut.fbp dc 0 ac 0
izn 0 xdut.fbn dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
optran 0 0 0 1u 40u 0
* each ac analysis below solves its own operating point, so no separate op is run
save v(OUTP) v(OUTN) v(xdut.fbp) v(xdut.fbn) i(v.xdut.vbreakp) i(v.xdut.vbreakn)

set pm_dm = 1000
set pm_cm = 1000
set ugf_dm = 1e12
set ugf_cm = 1e12
set ratio = 1e12
set floor_cm = 1000
set failed = 0

* mode -1 drives the probes differentially and mode 1 in common mode, each with a voltage and a current run
foreach code 0 128 255
  alter vcode dc = $code
  set ugf_pair = 0
  foreach mode -1 1
    alter @v.xdut.vbreakp[acmag] = 0.5
    alter @v.xdut.vbreakn[acmag] = $mode * 0.5
    alter izp ac = 0
    alter izn ac = 0
    ac dec 40 10 2g
    let tv = -(v(OUTP) + $mode * v(OUTN))/(v(xdut.fbp) + $mode * v(xdut.fbn))
    set vplot = $curplot

    alter @v.xdut.vbreakp[acmag] = 0
    alter @v.xdut.vbreakn[acmag] = 0
    alter izp ac = 0.5
    alter izn ac = $mode * 0.5
    ac dec 40 10 2g
    let ia = i(v.xdut.vbreakp) + $mode * i(v.xdut.vbreakn)
    let ti = ia/(1 - ia)
    let tv = {$vplot}.tv
    let loop_gain = (tv*ti - 1)/(tv + ti + 2)
    let gain_db = db(loop_gain)
    let phase_deg = 180/pi*cph(loop_gain)
    if $mode < 0
      wrdata loop_dm_{$code}.txt gain_db phase_deg
    else
      wrdata loop_cm_{$code}.txt gain_db phase_deg

      * least distance of the phase from +-180 deg, modulo 360, wherever the gain is above 0 dB
      let distance = 180 - abs(180/pi*ph(loop_gain)) + 1000*(gain_db <= 0)
      let least = vecmin(distance)
      if least < $floor_cm
        set floor_cm = $&least
      end
    end

    let f_cross = -1
    let phase_cross = 1000
    meas ac f_cross when gain_db=0 fall=1
    meas ac phase_cross find phase_deg at=f_cross
    if (f_cross > 0) & (phase_cross < 900) & (abs(phase_deg[0]) < 90) & (gain_db[0] > 20)
      * the phase is unwrapped from 10 Hz, so the margin is folded back into one turn
      let pm = 180 + phase_cross
      let pm = pm - 360*floor((pm + 180)/360)
      let ugf = f_cross/1e6
      echo "code $code mode $mode ugf_mhz $&ugf pm_deg $&pm"
      if $mode < 0
        if pm < $pm_dm
          set pm_dm = $&pm
        end
        if ugf < $ugf_dm
          set ugf_dm = $&ugf
        end
        set ugf_pair = $&ugf
      else
        if pm < $pm_cm
          set pm_cm = $&pm
        end
        if ugf < $ugf_cm
          set ugf_cm = $&ugf
        end
        if $ugf_pair > 0
          let r = ugf/$ugf_pair
          if r < $ratio
            set ratio = $&r
          end
        end
      end
    else
      echo "code $code mode $mode: no unity-gain crossing or wrong loop sign"
      set failed = 1
    end
  end
end

* a failed measure leaves no figure behind
if $failed = 0
  echo "pm_dm_deg = $pm_dm"
  echo "pm_cm_deg = $pm_cm"
  echo "ugf_dm_mhz = $ugf_dm"
  echo "ugf_cm_mhz = $ugf_cm"
  echo "ugf_ratio = $ratio"
  echo "cm_phase_floor_deg = $floor_cm"
else
  echo "loop: a measure failed, no figures printed"
end
.endc
