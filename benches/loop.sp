* loop: differential and common-mode loop gains of komtrim_analog at codes 0, 128 and 255

.param vdd=1.8
.include harness.inc
vcode code 0 128

* probes at both outputs
* Rf, Cf and the first unit of the tap string are opened for ac inside the tia and rebuilt here
* behind vzp and vzn, because the tia has no pin between its drivers and its feedback side.
* The rebuilt parts must match the schematic, and the 1 F capacitors keep them out of the operating point.
vzp fbp OUTP dc 0 ac 0
izp 0 fbp dc 0 ac 0
cdcp fbp fbp_dc 1
xrfp fbp_dc xdut.sump 0 sky130_fd_pr__res_high_po_1p41 L=19.15 mult=1 m=1
xcfp xdut.sump fbp sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=4 m=4
ctap fbp tap_dc 1
xrtp tap_dc xdut.xtia.tp1 0 sky130_fd_pr__res_high_po_1p41 L=19.15 mult=1 m=1

vzn fbn OUTN dc 0 ac 0
izn 0 fbn dc 0 ac 0
cdcn fbn fbn_dc 1
xrfn fbn_dc xdut.sumn 0 sky130_fd_pr__res_high_po_1p41 L=19.15 mult=1 m=1
xcfn xdut.sumn fbn sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=4 m=4
ctan fbn tan_dc 1
xrtn tan_dc xdut.xtia.tn1 0 sky130_fd_pr__res_high_po_1p41 L=19.15 mult=1 m=1

.control
set num_threads=1
save v(OUTP) v(OUTN) v(fbp) v(fbn) i(vzp) i(vzn)
op

* open the tia feedback side for ac only
alter @r.xdut.xtia.xrf1.x0.rbody[ac] = 1e15
alter @r.xdut.xtia.xrf1.x0.rhead[ac] = 1e15
alter @r.xdut.xtia.xrf2.x0.rbody[ac] = 1e15
alter @r.xdut.xtia.xrf2.x0.rhead[ac] = 1e15
alter @r.xdut.xtia.xrt1.x0.rbody[ac] = 1e15
alter @r.xdut.xtia.xrt1.x0.rhead[ac] = 1e15
alter @r.xdut.xtia.xrt8.x0.rbody[ac] = 1e15
alter @r.xdut.xtia.xrt8.x0.rhead[ac] = 1e15
alter @c.xdut.xtia.xcf1.c1[capacitance] = 1e-24
alter @c.xdut.xtia.xcf2.c1[capacitance] = 1e-24

set pm_dm = 1000
set pm_cm = 1000
set ugf_dm = 1e12
set ugf_cm = 1e12
set ratio = 1e12
set failed = 0

* mode -1 drives the probes differentially and mode 1 in common mode, each with a voltage and a current run
foreach code 0 128 255
  alter vcode dc = $code
  set ugf_pair = 0
  foreach mode -1 1
    alter vzp ac = 0.5
    alter vzn ac = $mode * 0.5
    alter izp ac = 0
    alter izn ac = 0
    ac dec 40 1k 2g
    let tv = -(v(OUTP) + $mode * v(OUTN))/(v(fbp) + $mode * v(fbn))
    set vplot = $curplot

    alter vzp ac = 0
    alter vzn ac = 0
    alter izp ac = 0.5
    alter izn ac = $mode * 0.5
    ac dec 40 1k 2g
    let ia = i(vzp) + $mode * i(vzn)
    let ti = ia/(1 - ia)
    let tv = {$vplot}.tv
    let loop_gain = (tv*ti - 1)/(tv + ti + 2)
    let gain_db = db(loop_gain)
    let phase_deg = 180/pi*cph(loop_gain)

    let f_cross = -1
    let phase_cross = 1000
    meas ac f_cross when gain_db=0 fall=1
    meas ac phase_cross find phase_deg at=f_cross
    if (f_cross > 0) & (phase_cross < 900) & (abs(phase_deg[0]) < 90) & (gain_db[0] > 20)
      let pm = 180 + phase_cross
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
else
  echo "loop: a measure failed, no figures printed"
end
.endc
.end
