* Tian loop gain and phase margin, included inside .control
* In: tv = -v(driver side)/v(load side) from the voltage-injection run, and x = share of the injected
* current that flows into the driver from the current-injection run (both vectors in the current plot).
* Out: loop_gain, margin (degrees), crossing (Hz). Both outputs stay at -1 when the gain never falls
* through 0 dB, because a failed meas keeps the old value.
define tian_gain(v_ratio, i_share) ((v_ratio*i_share + i_share - 1)/(v_ratio*(1 - i_share) + 2 - i_share))
let loop_gain = tian_gain(tv, x)
let loop_db = db(loop_gain)
let loop_deg = 180/pi*cph(loop_gain)
let crossing = -1
let margin = -1
let crossing_deg = 0
meas ac crossing when loop_db=0 fall=1
meas ac crossing_deg find loop_deg at=crossing
if crossing > 0
  let margin = 180 + crossing_deg
end
