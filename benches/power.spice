dibtank active power from the gated supply, vtune trimmed onto 3.9 GHz
.option num_threads=1 klu
.param code=7 vtune_v=0.9
.param t_kick=0.05n t_rekick=1u
.include benches/macro.spice
Ven en_in 0 {vaon}

.tran 5p 40n
.control
save v(tp) v(tn) i(vdd)

* TRIM SETTINGS
* The start repeats the .param line above. A code that can't reach the target within the
* tuning range hands over to its neighbour, which is a code higher when the tank runs fast.
let code = 7
let tuning = 0.9
let target = 3.9e9
let accept = 0.005
let lowest = 0.5
let highest = 1.3
let limit = 6
let slope = -0.4e9

* SEARCH STATE
let runs = 0
let found = 0
let best_miss = 1
let best_code = code
let best_tuning = tuning
let have_previous = 0
let previous_tuning = 0
let previous_freq = 0
let lower = lowest
let upper = highest
let lower_seen = 0
let upper_seen = 0

* TRIM SEARCH
* Each search run stops at 20 ns and times 16 periods from 14 ns. At 0.5 V the swing is still
* settling there, and the run reads up to 0.2 % above the final run's 25 to 40 ns window, so the
* search stops within 0.5 % to keep the final run inside 1 %.
while runs < limit
  alterparam code = $&code
  alterparam vtune_v = $&tuning
  reset
  tran 5p 20n
  let tank = v(tp) - v(tn)
  let t_first = -1
  let t_last = -1
  meas tran t_first when tank=0 rise=1 from=14n > /dev/null
  meas tran t_last when tank=0 rise=17 from=14n > /dev/null
  let run_freq = -1
  if t_first > 0 and t_last > t_first
    let run_freq = 16 / (t_last - t_first)
  end
  set search_plot = $curplot
  setplot const
  let freq = {$search_plot}.run_freq
  destroy $search_plot
  let runs = runs + 1

  if freq < 0
    echo "trim: code $&code at $&tuning V has no 16 periods after 14 ns, search stopped"
    break
  end
  let miss = freq / target - 1
  echo "trim: code $&code at $&tuning V runs at $&freq Hz"
  if abs(miss) < best_miss
    let best_miss = abs(miss)
    let best_code = code
    let best_tuning = tuning
  end
  if abs(miss) < accept
    let found = 1
    break
  end

  * Neighbouring code
  if miss > 0 and tuning >= highest
    if code >= 15
      break
    end
    let code = code + 1
    let have_previous = 0
    let lower = lowest
    let upper = highest
    let lower_seen = 0
    let upper_seen = 0
    continue
  end
  if miss < 0 and tuning <= lowest
    if code <= 0
      break
    end
    let code = code - 1
    let have_previous = 0
    let lower = lowest
    let upper = highest
    let lower_seen = 0
    let upper_seen = 0
    continue
  end

  * Bracket
  if miss > 0
    let lower = tuning
    let lower_seen = 1
  else
    let upper = tuning
    let upper_seen = 1
  end

  * Secant step
  * The first step of the search takes the mean tuning gain of a code over the range. A secant
  * that leaves the bracket falls back to bisection, or to the range end while that is unmeasured.
  if have_previous
    let slope = (freq - previous_freq) / (tuning - previous_tuning)
  end
  let have_previous = 1
  let previous_tuning = tuning
  let previous_freq = freq
  let next = lower
  if slope < 0
    let next = tuning - (freq - target) / slope
  end
  if next >= upper
    if upper_seen
      let next = (lower + upper) / 2
    else
      let next = upper
    end
  end
  if next <= lower
    if lower_seen
      let next = (lower + upper) / 2
    else
      let next = lower
    end
  end
  let tuning = next
end

* MEASURED RUN
if found = 0
  echo "trim: nothing within 0.5 % of 3.9 GHz after $&runs search runs, the closest is measured"
end
alterparam code = $&best_code
alterparam vtune_v = $&best_tuning
reset
run
write power.raw v(tp) v(tn) i(vdd)
echo "code = $&best_code"
echo "vtune_v = $&best_tuning"
.endc
.end
