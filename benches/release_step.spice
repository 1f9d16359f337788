release step of the drawn pixel in both ranges
* The comparator's tail moves the node for about 100 ns after the release, and that charge comes
* back, so the step that the conversion sees is the dark node's straight fall from 150 to 350 ns
* after the release, carried back to the release. Both pixels share the bias line, as in a column.
Vdd vdd 0 {vdd}
Vvc vc_src 0 {vc}
Rvc vc_src vc 100
Vvref vref_src 0 {vref}
Rvref vref_src vref 100
Ibias vdd ibias 500n
Xbias ibias vbn vdd 0 bias_ref

* START PULSE
Vstart st_src 0 pwl(0 0 50n 0 50.5n {vdd} 1.25u {vdd} 1.2505u 0)
Rstart st_src st_int 300

* QUIET LINES
Vlow low 0 0
Vhigh high 0 {vdd}
Vbus g 0 0
Vrs rs 0 0
Rbl vdd bl 10k

* PIXELS
Ipd0 pd0 0 0.3n
Cpd0 pd0 0 10f
Xpix0 pd0 vc vref vbn st_int low g g g g g g g g rs bl bl bl bl bl bl bl bl vdd 0 pixel
Ipd1 pd1 0 1.2n
Cpd1 pd1 0 10f
Xpix1 pd1 vc vref vbn st_int high g g g g g g g g rs bl bl bl bl bl bl bl bl vdd 0 pixel

.control
tran 1n 1.7u
meas tran vc_level find v(vc) at=1.24u
meas tran t_release when v(st_int)=0.6 fall=1
let t_early = t_release + 150n
let t_late = t_release + 350n
let t_snap = t_release + 10n
* pd0 is the low range, pd1 the bright one
foreach pixel 0 1
  meas tran level_early find v(pd$pixel) at=$&t_early
  meas tran level_late find v(pd$pixel) at=$&t_late
  meas tran level_snap find v(pd$pixel) at=$&t_snap
  let slope = (level_late - level_early)/(t_late - t_early)
  let step_mv = (level_early - slope*(t_early - t_release) - vc_level)*1000
  let snap_mv = (level_snap - vc_level)*1000
  echo "release pd$pixel step $&step_mv mV, at 10 ns $&snap_mv mV"
end
.endc
.end
