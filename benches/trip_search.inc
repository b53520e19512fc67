* Smallest step from rest that moves the code, to 1 mV, included inside a deck's .control block
* It steps the deck's rail by step_size at 20 ns and reads therm3, or therm4 when search_over is 1.
* The deck sets low, high, low_known, high_known and search_temp (below -273 for the corner's own) in the const plot,
* and reads high.

setplot const
let searching = 1
let size = (low + high)/2
let moved = 0
let rest_high = 0
let stop_at = 0
alterparam step_at = 20n

while searching
  if search_over
    alterparam step_size = -$&size
  else
    alterparam step_size = $&size
  end
  reset
  if search_temp gt -274
    option temp = $&search_temp
  end

  * A trial stops once the flag passes 0.6 V, half the rest supply, which lies between the levels
  * of the flag in any drooped or raised supply. So a trial that stops has moved the code, and
  * only those that do not run on.
  if search_over
    save vdd therm4
    stop when therm4 lt 0.6
  else
    save vdd therm3
    stop when therm3 gt 0.6
  end
  tran 1n 170n
  let const.stop_at = time[length(time) - 1]
  let const.rest_high = stop_at lt 20n
  if not rest_high
    meas tran rest_vdd find v(vdd) at=18n
    if search_over
      meas tran rest_flag find v(therm4) at=18n
      let const.rest_high = rest_flag lt rest_vdd/2
    else
      meas tran rest_flag find v(therm3) at=18n
      let const.rest_high = rest_flag gt rest_vdd/2
    end
  end
  if stop_at lt 169.999n
    let const.moved = 1
  else
    meas tran end_vdd find v(vdd) at=170n
    if search_over
      meas tran peak_flag min v(therm4) from=20n to=170n
      let const.moved = peak_flag lt end_vdd/2
    else
      meas tran peak_flag max v(therm3) from=20n to=170n
      let const.moved = peak_flag gt end_vdd/2
    end
  end
  delete all

  * a flag at rest gives no step size
  * An edge of the range that fails its own trial moves the range past it, with 250 mV as the last.
  if rest_high
    echo "flag at rest"
    let const.high = -1m
    let const.searching = 0
  else
    if moved
      if (size eq low) and (not low_known)
        let const.low = 0
        let const.low_known = 1
      end
      let const.high = size
      let const.high_known = 1
    else
      if (size eq high) and (not high_known)
        let const.high = 2*high
        if high gt 0.25
          let const.high = 0.25
        end
      end
      let const.low = size
      let const.low_known = 1
      if size eq 0.25
        echo "code does not move at 250 mV"
        let const.high = 0.25
        let const.searching = 0
      end
    end
  end

  * next trial: halve the range, then test an edge that the range ended on
  * The range stops at 1 mV with a little room, since 16 and 48 mV leave rounding in their halves.
  if searching
    if (high - low) gt 1.001m
      let const.size = (low + high)/2
    else
      if not high_known
        let const.size = high
      else
        if not low_known
          let const.size = low
        else
          let const.searching = 0
        end
      end
    end
  end
end
