* supply: quiescent current after power-up, codes p = +31, n = -31
.include cells/ctb_buffer.spice


vdd VDD 0 pwl(0 0 10u {vdd})
ibias VDD IBIAS 1u
vin VIN 0 pwl(0 0 10u {vdd/2})
rin VIN INP 10k

xbuf VDD 0 IBIAS INP OUT OUT TP5 TP4 TP3 TP2 TP1 TP0 TN5 TN4 TN3 TN2 TN1 TN0 ctb_buffer

* column load and code pins
.include benches/column.inc
.param code_p=31 code_n=-31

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
