* supply: largest supply current over the input range after power-up, codes zero and at full scale
.include cells/ctb_buffer.spice

* the supply as a vector for the control section
.csparam supply={vdd}

* supply ramp, then INP and the codes stepped from the control section
vdd VDD 0 pwl(0 0 10u {vdd})
ibias VDD IBIAS 1u
vin VIN 0 0
rin VIN INP 10k

xbuf VDD 0 IBIAS INP OUT OUT TP5 TP4 TP3 TP2 TP1 TP0 TN5 TN4 TN3 TN2 TN1 TN0 ctb_buffer

* column load and code pins
.include benches/column.inc

.control
set num_threads=1
save vdd#branch

* input levels and code pairs
let levels = vector(5)
let levels[0] = 0.2
let levels[1] = 1.0
let levels[2] = supply/2
let levels[3] = supply - 1.0
let levels[4] = supply - 0.2
* Negative values need parentheses, or compose reads "31 -31" as one difference.
compose codes_p values 0 31 (-31) 31 (-31)
compose codes_n values 0 31 (-31) (-31) 31

* slots, each level then each code pair
* The first slot also waits out the power-up, and a new level waits for OUT to slew.
let ramp = 10u
let first_slot = 25u
let level_slot = 12u
let code_slot = 7u
let window = 1u
let edge = 20n
let tolerance = 0.002
let slots = length(levels)*length(codes_p)
let slot_start = vector(slots)
let slot_end = vector(slots)
let slot_level = vector(slots)
let slot_code_p = vector(slots)
let slot_code_n = vector(slots)
let clock = ramp
let k = 0
while k < slots
  let l = floor(k/length(codes_p))
  let c = k - l*length(codes_p)
  let slot_start[k] = clock
  let slot_level[k] = levels[l]
  let slot_code_p[k] = codes_p[c]
  let slot_code_n[k] = codes_n[c]
  if k = 0
    let clock = clock + first_slot
  else
    if c = 0
      let clock = clock + level_slot
    else
      let clock = clock + code_slot
    end
  end
  let slot_end[k] = clock
  let k = k + 1
end

* INP and code waveforms, each edge at the start of its slot
let input_wave = vector(2 + 4*slots)
let code_p_wave = vector(2 + 4*slots)
let code_n_wave = vector(2 + 4*slots)
let input_wave[0] = 0
let input_wave[1] = 0
let code_p_wave[0] = 0
let code_p_wave[1] = slot_code_p[0]
let code_n_wave[0] = 0
let code_n_wave[1] = slot_code_n[0]
let k = 0
while k < slots
  let input_wave[4*k + 2] = slot_start[k] + edge
  let input_wave[4*k + 3] = slot_level[k]
  let input_wave[4*k + 4] = slot_end[k]
  let input_wave[4*k + 5] = slot_level[k]
  let code_p_wave[4*k + 2] = slot_start[k] + edge
  let code_p_wave[4*k + 3] = slot_code_p[k]
  let code_p_wave[4*k + 4] = slot_end[k]
  let code_p_wave[4*k + 5] = slot_code_p[k]
  let code_n_wave[4*k + 2] = slot_start[k] + edge
  let code_n_wave[4*k + 3] = slot_code_n[k]
  let code_n_wave[4*k + 4] = slot_end[k]
  let code_n_wave[4*k + 5] = slot_code_n[k]
  let k = k + 1
end
* These waveforms replace the DC values of vin and of the fixture's code sources.
alter @vin[pwl] = input_wave
alter @vcodep[pwl] = code_p_wave
alter @vcoden[pwl] = code_n_wave

* 100 ns steps read within 0.001 uA of 20 ns steps
tran 100n $&clock

* two windows at the end of each slot, to catch a current still drifting
let largest = 0
let drifting = 0
let k = 0
while k < slots
  let early_start = slot_end[k] - 2*window
  let late_start = slot_end[k] - window
  let late_end = slot_end[k]
  meas tran supply_early avg vdd#branch from=$&early_start to=$&late_start
  meas tran supply_late avg vdd#branch from=$&late_start to=$&late_end
  let reading = -supply_late*1e6
  let level = slot_level[k]
  let code_p = slot_code_p[k]
  let code_n = slot_code_n[k]
  echo "supply current $&reading uA at INP $&level V, codes $&code_p / $&code_n"
  if abs(supply_late - supply_early) > tolerance*abs(supply_late)
    echo "Error: the supply current still drifts at INP $&level V, codes $&code_p / $&code_n, $&supply_early A then $&supply_late A"
    let drifting = drifting + 1
  end
  if reading > largest
    let largest = reading
    let largest_level = level
    let largest_code_p = code_p
    let largest_code_n = code_n
  end
  let k = k + 1
end
if drifting = 0
  echo "iq_ua = $&largest"
  echo "iq_inp_v = $&largest_level"
  echo "iq_code_p = $&largest_code_p"
  echo "iq_code_n = $&largest_code_n"
end
.endc
.end
