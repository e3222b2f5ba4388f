* secant trim of vddl, sourced by a deck between its own control blocks. The deck sets
* stop, step, the node names trim_first, trim_middle and trim_last, the first edge's
* trim_rise and trim_from, the tran options in trim_uic, and trim_opposite: 0 trims
* trim_last - trim_first to T/2, 1 trims trim_last against the next edge of the node in
* trim_reference. It leaves vddl in v, the threshold in half, the last transient loaded
* and done at 1, or done at 2 when the search gave up.
.control
let lsb = tref / 64
let vmin = 0.4 * vdd
let vmax = vdd
let v = vlock
let v_old = 0
let d = 0
let d_old = 0
let iteration = 0
let done = 0

* the last edge is found through the middle one, so that a row delay up to nearly two
* periods takes no edge of the wrong period
while done = 0
  alter vl dc = v
  tran 1p $&stop 0 $&step $trim_uic
  let half = v / 2
  let first = -1
  let middle = -1
  let last = -1
  let reference = -1
  meas tran first when v($trim_first)=$&half rise=$&trim_rise td=$&trim_from
  meas tran middle when v($trim_middle)=$&half rise=1 td=$&first
  meas tran last when v($trim_last)=$&half rise=1 td=$&middle
  if trim_opposite > 0
    meas tran reference when v($trim_reference)=$&half rise=1 td=$&first
  else
    let reference = first + tref / 2
  end

  * a row too slow to show its edges in the run counts as half a period late
  if (first > 0) & (last > 0) & (reference > 0)
    let d = last - reference
  else
    let d = tref / 2
  end
  echo "trim: vddl = $&v gap = $&d"
  if abs(d) < 0.02 * lsb
    let done = 1
  else
    let iteration = iteration + 1
    if iteration > 12
      let done = 2
    else
      if iteration = 1
        let v_next = v + 0.03 * vdd
      else
        * two equal gaps (a stalled row) give no slope, so step towards lock instead
        if abs(d - d_old) < 1e-15
          if d > 0
            let v_next = v + 0.05 * vdd
          else
            let v_next = v - 0.05 * vdd
          end
        else
          let v_next = v - d * (v - v_old) / (d - d_old)
        end
      end
      let v_old = v
      let d_old = d
      let v = max(vmin, min(vmax, v_next))
    end
  end
end
.endc
