* settle time of iout (uA) from the event at t0 (s), in a band of 1 % of the final value
let iout_end_ua = iout[length(iout) - 1]
let outside = abs(iout - iout_end_ua) gt 0.01 * abs(iout_end_ua)
let settle_us = (vecmax(time * outside) - t0) * 1e6
if settle_us lt 0
  let settle_us = 0
end

* a core that never started has no final value to settle to, so it reports the whole run
if iout_end_ua lt 1
  let settle_us = (time[length(time) - 1] - t0) * 1e6
end
echo "settle_us = $&settle_us"
echo "iout_end_ua = $&iout_end_ua"
