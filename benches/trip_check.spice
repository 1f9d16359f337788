* TRIP CHECK
* Included at the end of every deck that converts, after the deck's own control block, which sets
* the list latches (pixel suffixes, for xpix<p>.q, xpix<p>.trip and the node pd<p>), the list frames
* (1 to the frame count) and the vector releases (each frame's fall of st_int). Each latch prints
* when its comparator's trip output passed a quarter of vdd, when q passed half of vdd, and the
* node's mean slope from the release to Vref, for benches/trip_check.py to judge.
.csparam trip_quarter={vdd/4}
.csparam trip_half={vdd/2}
.csparam trip_vref={vref}
.csparam trip_swing={vc-vref}

.control
let t_last = time[length(time) - 1]
foreach p $latches
  foreach frame $frames
    * ngspice cannot index a vector of length one
    let t_from = releases
    let t_to = t_last
    if length(releases) gt 1
      let t_from = releases[$frame - 1]
      if $frame lt length(releases)
        let t_to = releases[$frame]
      end
    end
    let t_comparator = -1
    let t_latch = -1
    let node_slope = -1

    meas tran trip_top max v(xpix{$p}.trip) from=$&t_from to=$&t_to
    if trip_top gt trip_quarter
      meas tran t_comparator when v(xpix{$p}.trip)=$&trip_quarter rise=1 from=$&t_from to=$&t_to
    end
    meas tran q_top max v(xpix{$p}.q) from=$&t_from to=$&t_to
    if q_top gt trip_half
      meas tran t_latch when v(xpix{$p}.q)=$&trip_half rise=1 from=$&t_from to=$&t_to
    end
    meas tran node_bottom min v(pd{$p}) from=$&t_from to=$&t_to
    if node_bottom lt trip_vref
      meas tran t_node when v(pd{$p})=$&trip_vref fall=1 from=$&t_from to=$&t_to
      let node_slope = trip_swing/(t_node - t_from)
    end
    echo "latch xpix{$p}/$frame trip $&t_comparator set $&t_latch slope $&node_slope"
  end
end
.endc
