* column fixture: data-line load on OUT and the twelve code-pin drivers

.param ladder=1
.param code_p=0 code_n=0

* ladder of five 2 kOhm / 30 pF sections, or 10 pF alone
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

* codes as sign-magnitude values, swept by dc or set by code_p and code_n
vcodep CODEP 0 {code_p}
vcoden CODEN 0 {code_n}

* code pins through 1 kOhm from 0 or VDD
* The levels follow v(VDD), so the pins ramp with the supply in the power-up benches.
btp0 CP0 0 v = v(VDD)*(floor(floor(abs(v(CODEP))+0.5)/1) - 2*floor(floor(abs(v(CODEP))+0.5)/2))
btp1 CP1 0 v = v(VDD)*(floor(floor(abs(v(CODEP))+0.5)/2) - 2*floor(floor(abs(v(CODEP))+0.5)/4))
btp2 CP2 0 v = v(VDD)*(floor(floor(abs(v(CODEP))+0.5)/4) - 2*floor(floor(abs(v(CODEP))+0.5)/8))
btp3 CP3 0 v = v(VDD)*(floor(floor(abs(v(CODEP))+0.5)/8) - 2*floor(floor(abs(v(CODEP))+0.5)/16))
btp4 CP4 0 v = v(VDD)*(floor(floor(abs(v(CODEP))+0.5)/16) - 2*floor(floor(abs(v(CODEP))+0.5)/32))
btp5 CP5 0 v = (v(CODEP) < -0.5) ? v(VDD) : 0
rtp0 CP0 TP0 1k
rtp1 CP1 TP1 1k
rtp2 CP2 TP2 1k
rtp3 CP3 TP3 1k
rtp4 CP4 TP4 1k
rtp5 CP5 TP5 1k
btn0 CN0 0 v = v(VDD)*(floor(floor(abs(v(CODEN))+0.5)/1) - 2*floor(floor(abs(v(CODEN))+0.5)/2))
btn1 CN1 0 v = v(VDD)*(floor(floor(abs(v(CODEN))+0.5)/2) - 2*floor(floor(abs(v(CODEN))+0.5)/4))
btn2 CN2 0 v = v(VDD)*(floor(floor(abs(v(CODEN))+0.5)/4) - 2*floor(floor(abs(v(CODEN))+0.5)/8))
btn3 CN3 0 v = v(VDD)*(floor(floor(abs(v(CODEN))+0.5)/8) - 2*floor(floor(abs(v(CODEN))+0.5)/16))
btn4 CN4 0 v = v(VDD)*(floor(floor(abs(v(CODEN))+0.5)/16) - 2*floor(floor(abs(v(CODEN))+0.5)/32))
btn5 CN5 0 v = (v(CODEN) < -0.5) ? v(VDD) : 0
rtn0 CN0 TN0 1k
rtn1 CN1 TN1 1k
rtn2 CN2 TN2 1k
rtn3 CN3 TN3 1k
rtn4 CN4 TN4 1k
rtn5 CN5 TN5 1k
