* steps of one integrator with the dac alternating, shared by the integrator1 and integrator2 decks
* the deck's own control block runs the transient and sets vdd0, tclk, xdiff (the state), first (the time
* of the first read in periods), lag (periods from a read back to the middle of the phase 2 whose dac step
* the next read holds), steps and flip (steps between reversals of the input, even, dividing steps)
.control
let vr = 0.4
let sumd = 0
let sumds = 0
let sumdy = 0
let undecided = 0
let repeats = 0
let unread = 0
let yprev = 0
let k = 0

* a failed meas keeps its old value, so each starts from one that no run gives
let xnow = 1e9
let tnow = (first - 1) * tclk - 5e-9
meas tran xnow find xdiff at=$&tnow
if abs(xnow) > 1
  let unread = unread + 1
end
while k < steps
  let tmid = (first - lag + k) * tclk + tclk / 4
  let tnext = (first + k) * tclk - 5e-9
  let dpv = -1
  let dnv = -1
  let xnext = 1e9
  meas tran dpv find v(dp) at=$&tmid
  meas tran dnv find v(dn) at=$&tmid
  meas tran xnext find xdiff at=$&tnext
  if abs(xnext) > 1
    let unread = unread + 1
  end
  let y = 0
  if dpv > 0.9 * vdd0
    if dnv < 0.1 * vdd0
      let y = 1
    end
  end
  if dnv > 0.9 * vdd0
    if dpv < 0.1 * vdd0
      let y = -1
    end
  end
  if y = 0
    let undecided = undecided + 1
  end
  if y = yprev
    let repeats = repeats + 1
  end
  let yprev = y
  let sumdy = sumdy + (xnext - xnow) * y
  let sign = 1 - 2 * (floor(k / flip) - 2 * floor(k / (2 * flip)))
  let sumd = sumd + (xnext - xnow)
  let sumds = sumds + (xnext - xnow) * sign
  let xnow = xnext
  let k = k + 1
end
echo "$&steps steps: $&undecided undecided dac gates, $&repeats repeated bits, state after them $&xnow V"

* a transient fallback of the operating point would leave the clock undecided at time zero
if v(p1)[0] > 0.1 * vdd0
  let unread = unread + 1
end
if v(p2)[0] < 0.9 * vdd0
  let unread = unread + 1
end
if unread > 0
  echo "no figure: a state was not read or the clock started undecided"
end
if undecided > 0
  echo "no figure: a dac gate was not decided in phase 2"
end
if repeats > 0
  echo "no figure: the dac did not alternate"
end
let valid = 0
if unread + undecided + repeats = 0
  let valid = 1
end
.endc
