* settle: 1 V steps at both ends and across the crossover, codes p = +31, n = -31, then full-swing steps
.include cells/ctb_buffer.spice

.param vswitch=2.3
.param low1=0.2 low2={vswitch-0.5} low3={vdd-1.2}
.param top={vdd-0.2} past={vswitch+0.3}

vdd VDD 0 {vdd}
ibias VDD IBIAS 1u

* three level pairs, each stepped up 10 us and down 30 us into its 60 us slot, then
* 0.2 V to VDD-0.2 V and back, and 0.2 V to 0.3 V past the crossover and back, 20 us each
vin VIN 0 pwl(0 {low1} 10u {low1} 10.02u {low1+1} 30u {low1+1} 30.02u {low1}
+ 60u {low1} 60.02u {low2} 70u {low2} 70.02u {low2+1} 90u {low2+1} 90.02u {low2}
+ 120u {low2} 120.02u {low3} 130u {low3} 130.02u {low3+1} 150u {low3+1} 150.02u {low3}
+ 170u {low3} 170.02u {low1} 182u {low1} 182.02u {top} 202u {top} 202.02u {low1}
+ 222u {low1} 222.02u {past} 242u {past} 242.02u {low1})
rin VIN INP 10k

xbuf VDD 0 IBIAS INP OUT OUT TP5 TP4 TP3 TP2 TP1 TP0 TN5 TN4 TN3 TN2 TN1 TN0 ctb_buffer

* column load and code pins
.include benches/column.inc
.param code_p=31 code_n=-31

.control
set num_threads=1

* crossover from the circuit's own switch bias
save xbuf.vsw
op
let level = v(xbuf.vsw)
echo "vsw_v = $&level"
alterparam vswitch = $&level
reset

* codes of every figure
let settle_code_p = @vcodep[dc]
let settle_code_n = @vcoden[dc]
echo "settle_code_p = $&settle_code_p"
echo "settle_code_n = $&settle_code_n"

* A 13 MHz ring has a period of 77 ns, so the step is held at 5 ns for the ringing figure.
save vin out
tran 5n 262u 0 5n

* waveform for the datasheet, one time column and a header
set wr_singlescale
set wr_vecnames
wrdata step_response.txt v(vin) v(out)

compose edges values 10u 30u 70u 90u 130u 150u
let step = 0
while step < 6
  let start = edges[step]
  let stop = start + 19.9u
  meas tran final_v find v(out) at=$&stop
  let outside = (time ge start) * (time le stop) * (abs(v(out) - final_v) gt 2m)
  let entered = vecmax(time*outside)
  let settled = vecmin(time + (time le entered))
  let time_us = (settled - start)*1e6
  echo "time_us = $&time_us"
  let step = step + 1
end

* full-swing steps, band 0.2 % of each step
compose swings values 182u 202u 222u 242u
let step = 0
while step < 4
  let start = swings[step]
  let stop = start + 19.9u
  meas tran swing_from find v(vin) at=$&start
  meas tran swing_to find v(vin) at=$&stop
  meas tran swing_final find v(out) at=$&stop
  let band = 0.002*abs(swing_to - swing_from)
  let outside = (time ge start) * (time le stop) * (abs(v(out) - swing_final) gt band)
  let entered = vecmax(time*outside)
  let settled = vecmin(time + (time le entered))
  let full_swing_us = (settled - start)*1e6
  echo "full_swing_us = $&full_swing_us"
  let step = step + 1
end

* ringing and overshoot on every measured edge
compose edge_times values 10u 30u 70u 90u 130u 150u 182u 202u 222u 242u
let window_ends = edge_times + 19.9u
.include benches/ringing.inc
.endc
.end
