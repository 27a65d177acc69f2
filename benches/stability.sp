* stability: loop gain broken at INN, input every 0.1 V and around the crossover, codes zero
.include cells/ctb_buffer.spice


vdd VDD 0 {vdd}
ibias VDD IBIAS 1u
vin VIN 0 0.2
rin VIN INP 10k

xbuf VDD 0 IBIAS INP INN OUT TP5 TP4 TP3 TP2 TP1 TP0 TN5 TN4 TN3 TN2 TN1 TN0 ctb_buffer

* loop break at INN
* INN drives gates only, so the voltage ratio across a series source is the loop gain.
* A huge inductor with an injecting capacitor gave a wrong response from SPARSE at ff_hot.
vinject INN OUT 0 ac 1

* column load and code pins
.include benches/column.inc

.control
set num_threads=1

* A few operating points defeat Newton, gmin and source stepping, so the last
* fallback is a 2 ms transient to the operating point.
optran 1 1 1 1u 2m 0

* wrdata files with one frequency column and a header
set wr_singlescale
set wr_vecnames

* levels every 0.1 V from 0.2 V to VDD-0.2 V, then the crossover from the circuit's own
* switch bias and 50 mV either side of it
save vdd xbuf.vsw
op
let crossover = v(xbuf.vsw)
let supply = v(vdd)
echo "vsw_v = $&crossover"
set crossover_v = "$&crossover"
let steps = floor((supply - 0.4)/0.1 + 0.5) + 1
let count = steps + 3
let levels = vector(count)
let level = 0
while level < steps
  let levels[level] = 0.2 + 0.1*level
  let level = level + 1
end
let levels[steps] = crossover - 0.05
let levels[steps + 1] = crossover
let levels[steps + 2] = crossover + 0.05

save out inn
let level = 0
while level < count
  let input = levels[level]
  set input_v = "$&input"
  alter vin dc = $input_v

  * vectors of the op plot are out of reach once ac has run, so the choice is kept in a variable
  let crossing = level eq steps + 1
  set crossing_level = "$&crossing"
  ac dec 40 10u 1g
  let loop = -v(out)/v(inn)
  set loop_case = "level $input_v"
.include benches/loop_margin.inc

  * loop gain at the crossover for the datasheet
  if $crossing_level
    wrdata loop_gain.txt gain_db phase_deg
  end
  destroy
  let level = level + 1
end

* closed loop from INP at the crossover
alter vin dc = $crossover_v
alter vinject acmag = 0
alter vin acmag = 1
save out inp
ac dec 40 10u 1g
let closed = v(out)/v(inp)
.include benches/peaking.inc
.endc
.end
