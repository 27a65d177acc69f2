* function: staircase into the ladder after power-up, codes zero
.include cells/ctb_buffer.spice

.param hold=10u
.param span={vdd-0.4}

* supply ramp, then 16 levels with 20 ns edges
vdd VDD 0 pwl(0 0 10u {vdd})
ibias VDD IBIAS 1u
vin VIN 0 pwl(0 0.2 20u 0.2
+ 20.02u {0.2+1*span/15} 30u {0.2+1*span/15} 30.02u {0.2+2*span/15} 40u {0.2+2*span/15}
+ 40.02u {0.2+3*span/15} 50u {0.2+3*span/15} 50.02u {0.2+4*span/15} 60u {0.2+4*span/15}
+ 60.02u {0.2+5*span/15} 70u {0.2+5*span/15} 70.02u {0.2+6*span/15} 80u {0.2+6*span/15}
+ 80.02u {0.2+7*span/15} 90u {0.2+7*span/15} 90.02u {0.2+8*span/15} 100u {0.2+8*span/15}
+ 100.02u {0.2+9*span/15} 110u {0.2+9*span/15} 110.02u {0.2+10*span/15} 120u {0.2+10*span/15}
+ 120.02u {0.2+11*span/15} 130u {0.2+11*span/15} 130.02u {0.2+12*span/15} 140u {0.2+12*span/15}
+ 140.02u {0.2+13*span/15} 150u {0.2+13*span/15} 150.02u {0.2+14*span/15} 160u {0.2+14*span/15}
+ 160.02u {0.2+15*span/15})
rin VIN INP 10k

xbuf VDD 0 IBIAS INP OUT OUT TP5 TP4 TP3 TP2 TP1 TP0 TN5 TN4 TN3 TN2 TN1 TN0 ctb_buffer

* column load and code pins
.include benches/column.inc

.control
set num_threads=1
tran 10n 170u
let step = 0
while step < 16
  let tend = 19.9u + step*10u
  meas tran vout find v(OUT) at=$&tend
  meas tran vref find v(VIN) at=$&tend
  let error = (vout - vref)*1000
  echo "error_mv = $&error"
  let step = step + 1
end
.endc
.end
