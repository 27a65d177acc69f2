* return ratio at the two-injection break, printed as inner_unity_mhz, inner_phase_margin_deg and inner_gain_margin_db
* The deck holds vbreak from the return side (nx) to nb, vforward from nb to the forward side
* (n) and ibreak into nb. $voltage_run names the plot of an ac run with vbreak alone and
* $current_run that of a run with ibreak alone. Both names are used up here.

* both runs present
let ready = 1
if $?voltage_run eq 0
  echo "Error: the voltage-injection run of $loop_case is missing"
  let ready = 0
end
if $?current_run eq 0
  echo "Error: the current-injection run of $loop_case is missing"
  let ready = 0
end

* each run with its own injection alone
* A name holding # cannot be read across plots, so each run's currents are taken in its own plot.
if ready
  setplot $voltage_run
  let voltage_ratio = -nx/nb
  let series_step = vecmax(mag(nb - nx))/vecmax(mag(nb))
  let shunt_leak = vecmax(mag(vforward#branch - vbreak#branch))/vecmax(mag(vforward#branch))
  setplot $current_run
  let current_ratio = -vbreak#branch/vforward#branch
  let series_leak = vecmax(mag(nb - nx))/vecmax(mag(nb))
  let shunt_step = vecmax(mag(vforward#branch - vbreak#branch))/vecmax(mag(vforward#branch))
  let voltage_ratio = {$voltage_run}.voltage_ratio
  let series_step = {$voltage_run}.series_step
  let shunt_leak = {$voltage_run}.shunt_leak
  if length(voltage_ratio) ne length(current_ratio)
    echo "Error: the two runs of $loop_case differ in length"
    let ready = 0
  else
    let spread = vecmax(abs(real({$voltage_run}.frequency) - real(frequency)))/vecmax(real(frequency))
    if spread gt 1e-9
      echo "Error: the two runs of $loop_case are not on one frequency grid"
      let ready = 0
    end
  end
  if series_step le 1e-6 or shunt_leak gt 1e-6
    echo "Error: the voltage-injection run of $loop_case does not drive vbreak alone"
    let ready = 0
  end
  if shunt_step le 1e-6 or series_leak gt 1e-6
    echo "Error: the current-injection run of $loop_case does not drive ibreak alone"
    let ready = 0
  end
end

if ready
  * both return ratios combined
  * This is the method of Tian, Visvanathan, Hantgan and Kundert, "Striving for small-signal
  * stability" (IEEE Circuits and Devices Magazine, January 2001), in Middlebrook's form.
  let loop = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)

  * one unity crossing
  let last = length(loop) - 1
  let penultimate = last - 1
  let above = mag(loop) ge 1
  let crossings = mean(abs(above[1,$&last] - above[0,$&penultimate]))*last
  if crossings gt 1
    echo "Error: the return ratio of $loop_case crosses unity $&crossings times, so one pair of margins cannot describe it"
  else
    set margin_names = ( inner_unity_mhz inner_phase_margin_deg inner_gain_margin_db )
.include benches/loop_margin.inc
  end
end
unset voltage_run current_run
