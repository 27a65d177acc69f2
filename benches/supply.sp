* supply: quiescent current after power-up, codes p = +31, n = -31
.include cells/ctb_buffer.spice

.param ladder=1

vdd VDD 0 pwl(0 0 10u {vdd})
ibias VDD IBIAS 1u
vin VIN 0 pwl(0 0 10u {vdd/2})
rin VIN INP 10k

xbuf VDD 0 IBIAS INP OUT OUT TP5 TP4 TP3 TP2 TP1 TP0 TN5 TN4 TN3 TN2 TN1 TN0 ctb_buffer

* p code +31
rtp5 TP5 0 1k
rtp4 TP4 VDD 1k
rtp3 TP3 VDD 1k
rtp2 TP2 VDD 1k
rtp1 TP1 VDD 1k
rtp0 TP0 VDD 1k

* n code -31
rtn5 TN5 VDD 1k
rtn4 TN4 VDD 1k
rtn3 TN3 VDD 1k
rtn2 TN2 VDD 1k
rtn1 TN1 VDD 1k
rtn0 TN0 VDD 1k

* ladder, or 10 pF alone
rl1 OUT L1 {ladder*2k + (1-ladder)*1m}
cl1 L1 0 {ladder*30p + (1-ladder)*10p}
rl2 L1 L2 2k
cl2 L2 0 {ladder*30p}
rl3 L2 L3 2k
cl3 L3 0 {ladder*30p}
rl4 L3 L4 2k
cl4 L4 0 {ladder*30p}
rl5 L4 L5 2k
cl5 L5 0 {ladder*30p}

.control
set num_threads=1
save vdd#branch
tran 20n 60u

* two windows, to catch a current still drifting
meas tran idd_early avg vdd#branch from=40u to=50u
meas tran idd_late avg vdd#branch from=50u to=60u
if abs(idd_late - idd_early) > 0.01*abs(idd_late)
  echo "Error: the supply current still drifts, $&idd_early A then $&idd_late A"
else
  let iq_ua = -idd_late*1e6
  echo "iq_ua = $&iq_ua"
end
.endc
.end
