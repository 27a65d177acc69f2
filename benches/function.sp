* function: staircase into the ladder after power-up, codes zero
.include cells/ctb_buffer.spice

.param ladder=1 hold=10u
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

* code pins low
rtp5 TP5 0 1k
rtp4 TP4 0 1k
rtp3 TP3 0 1k
rtp2 TP2 0 1k
rtp1 TP1 0 1k
rtp0 TP0 0 1k
rtn5 TN5 0 1k
rtn4 TN4 0 1k
rtn3 TN3 0 1k
rtn2 TN2 0 1k
rtn1 TN1 0 1k
rtn0 TN0 0 1k

* ladder load
rl1 OUT L1 2k
cl1 L1 0 30p
rl2 L1 L2 2k
cl2 L2 0 30p
rl3 L2 L3 2k
cl3 L3 0 30p
rl4 L3 L4 2k
cl4 L4 0 30p
rl5 L4 L5 2k
cl5 L5 0 30p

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
