* stability: loop gain broken at INN, seven input levels, codes zero
.include cells/ctb_buffer.spice

.param ladder=1

vdd VDD 0 {vdd}
ibias VDD IBIAS 1u
vin VIN 0 0.2
rin VIN INP 10k

xbuf VDD 0 IBIAS INP INN OUT TP5 TP4 TP3 TP2 TP1 TP0 TN5 TN4 TN3 TN2 TN1 TN0 ctb_buffer

* loop break at INN
* INN drives gates only, so the voltage ratio across a series source is the loop gain.
* A huge inductor with an injecting capacitor gave a wrong response from SPARSE at ff_hot.
vinject INN OUT 0 ac 1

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

* A few operating points defeat Newton, gmin and source stepping, so the last
* fallback is a 2 ms transient to the operating point.
optran 1 1 1 1u 2m 0

* levels around the crossover from the circuit's own switch bias
save vdd xbuf.vsw
op
let crossover = v(xbuf.vsw)
let supply = v(vdd)
echo "vsw_v = $&crossover"
let levels = vector(7)
let levels[0] = 0.2
let levels[1] = 0.5
let levels[2] = crossover - 0.1
let levels[3] = crossover
let levels[4] = crossover + 0.1
let levels[5] = supply - 0.5
let levels[6] = supply - 0.2

save out inn
let level = 0
while level < 7
  let input = levels[level]
  set input_v = "$&input"
  alter vin dc = $input_v
  ac dec 40 10u 1g
  let loop = -v(out)/v(inn)
  let gain_db = db(loop)
  let phase_deg = cph(loop)*180/pi
  let logf = log10(real(frequency))
  let index = vector(length(loop))

  * first point below unity gain
  let first = vecmin(index + length(loop)*(gain_db ge 0))
  if real(loop[0]) le 0
    echo "Error: the loop gain at $input_v V is not positive at DC"
  else
    if first ge length(loop)
      echo "Error: the loop gain at $input_v V never falls to unity"
    else
      if first eq 0
        echo "Error: the loop gain at $input_v V is below unity at DC"
      else
        let before = first - 1
        let share = gain_db[$&before]/(gain_db[$&before] - gain_db[$&first])
        let unity_mhz = 10^(logf[$&before] + share*(logf[$&first] - logf[$&before]))/1e6
        let phase_margin_deg = 180 + phase_deg[$&before] + share*(phase_deg[$&first] - phase_deg[$&before])
        echo "unity_mhz = $&unity_mhz"
        echo "phase_margin_deg = $&phase_margin_deg"
      end
    end
  end
  destroy
  let level = level + 1
end
.endc
.end
