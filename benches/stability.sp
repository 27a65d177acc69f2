* stability: loop gain at INN every 0.1 V and around the crossover, return ratio at N at rest and slewing, codes zero
.include cells/ctb_buffer.spice


vdd VDD 0 {vdd}
ibias VDD IBIAS 1u
vin VIN 0 0.2
rin VIN INP 10k

xbuf VDD 0 IBIAS INP INN OUT TP5 TP4 TP3 TP2 TP1 TP0 TN5 TN4 TN3 TN2 TN1 TN0
+ NX N NC VSW X1 M1 FPL FPR ctb_buffer_blocks

* loop break at INN
* INN drives gates only, so the voltage ratio across a series source is the loop gain.
* A huge inductor with an injecting capacitor gave a wrong response from SPARSE at ff_hot.
vinject INN OUT 0 ac 1

* two-injection break on N
* It lies between the CMRR stage's output (NX) and the output stage's input (N), which the
* outer loop and the Cc1 and Cc2 paths all cross. vbreak and ibreak are zero except in the
* break's own runs.
vbreak NX NB 0 ac 0
vforward NB N 0
ibreak 0 NB 0 ac 0

* capacitor currents while slewing, zero except in those states
iload OUT 0 0
icc2 OUT NC 0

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
save vdd vsw
op
let crossover = v(vsw)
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

* return ratio at N in the middle of the settle bench's 1 V steps, at rest and slewing each way
* A slewing state is an operating point in which iload draws the load's and Cc1's currents
* from OUT and icc2 carries Cc2's current from OUT into NC, at the slew rate and load current
* measured mid-slew on a 1 V step. It leaves out the input pairs' saturation (they sit near
* balance with their full transconductance, so the outer loop keeps its gain) and the motion
* of X1 and NC, which stand still here.
alter vin acmag = 0
alter vinject acmag = 0
option keepopinfo
save out n nx nb nc vbreak#branch vforward#branch @rl1[i]
let top = @vdd[dc] - 0.7
set top_v = "$&top"
foreach level 0.7 $crossover_v $top_v
  foreach direction 0 1 -1
    alter iload dc = 0
    alter icc2 dc = 0
    let drawn = 0
    let coupled = 0
    set state = "at rest"

    * slew rate and load current of a 1 V step, fitted between 0.2 V either side of the level
    * OUT and the load current ring while slewing up, so both are least-squares slopes (of OUT
    * and of the load's charge) rather than differences between two crossings.
    if $direction ne 0
      let from = $level - 0.5*($direction)
      let to = $level + 0.5*($direction)
      let entry_level = $level - 0.2*($direction)
      let exit_level = $level + 0.2*($direction)
      set entry_v = "$&entry_level"
      set exit_v = "$&exit_level"
      set edge = rise
      set state = "rising"
      if $direction lt 0
        set edge = fall
        set state = "falling"
      end
      alter @vin[pwl] = [ 0 $&from 100n $&from 120n $&to ]
      * A 13 MHz ring has a period of 77 ns. At 20 ns steps OUT rang 0.3 V wider than at 5 ns.
      tran 5n 3u
      meas tran window_start_s when v(out)=$entry_v $edge=1
      meas tran window_end_s when v(out)=$exit_v $edge=1
      set entry_s = "$&window_start_s"
      set exit_s = "$&window_end_s"
      linearize out @rl1[i]
      let inside = (time ge $entry_s)*(time le $exit_s)
      let centre = mean(inside*time)/mean(inside)
      let spread = mean(inside*(time - centre)^2)
      let charge = integ(@rl1[i])
      let slew = mean(inside*(time - centre)*out)/spread
      let load = mean(inside*(time - centre)*charge)/spread
      let drawn = load + @c.xbuf.xoutput.xcc1.c1[capacitance]*slew
      let coupled = @c.xbuf.xoutput.xcc2.c1[capacitance]*slew
      let slew_v_per_us = slew/1e6
      let load_ua = load*1e6
      echo "slew_v_per_us = $&slew_v_per_us"
      echo "slew_load_ua = $&load_ua"
    end

    * both injections at the state
    set loop_case = "the return ratio at N $state at $level V"
    alter vin dc = $level
    alter iload dc = $&drawn
    alter icc2 dc = $&coupled
    alter vbreak acmag = 1
    ac dec 20 10m 1g
    set voltage_run = "$curplot"
    setplot previous
    let cascode_vds_v = v(n) - v(nc)
    echo "cascode_vds_v = $&cascode_vds_v"
    alter vbreak acmag = 0
    alter ibreak acmag = 1
    ac dec 20 10m 1g
    set current_run = "$curplot"
    alter ibreak acmag = 0
.include benches/tian.inc
  end
  destroy all
end
.endc
.end
