* loop margins of the complex vector loop in the current ac plot, named $loop_case in messages

* figure names, the caller's for this reading only
if $?margin_names eq 0
  set margin_names = ( unity_mhz phase_margin_deg gain_margin_db )
end

let gain_db = db(loop)
let phase_deg = cph(loop)*180/pi
let logf = log10(real(frequency))
let points = length(loop)
let index = vector(points)
let top = points - 1

* first point below unity gain
let first = vecmin(index + points*(gain_db ge 0))
if real(loop[0]) le 0
  echo "Error: the loop gain of $loop_case is not positive at DC"
else
  if first ge points
    echo "Error: the loop gain of $loop_case never falls to unity"
  else
    if first eq 0
      echo "Error: the loop gain of $loop_case is below unity at DC"
    else
      let before = first - 1
      let share = gain_db[$&before]/(gain_db[$&before] - gain_db[$&first])
      let unity_mhz = 10^(logf[$&before] + share*(logf[$&first] - logf[$&before]))/1e6
      let crossing_deg = phase_deg[$&before] + share*(phase_deg[$&first] - phase_deg[$&before])

      * whole turns
      * A return ratio with right-half-plane poles (the two-injection break on N) climbs in phase
      * before it falls, so the phase is shifted by whole turns to put the unity crossing between
      * -360 and 0 degrees. Every loop without such poles is left as it was.
      let turns = ceil(crossing_deg/360)
      let phase_deg = phase_deg - 360*turns
      let phase_margin_deg = 180 + crossing_deg - 360*turns
      echo "$margin_names[1] = $&unity_mhz"
      echo "$margin_names[2] = $&phase_margin_deg"

      * -180 degree crossing
      * With a positive phase margin it is the first one above the unity crossing. With a
      * negative one the phase has passed -180 degrees below unity, and the last crossing
      * before unity gives the (negative) margin.
      if phase_margin_deg gt 0
        let late = (index ge first)*(phase_deg le -180)
        let after = vecmin(index + points*(1 - late))
      else
        let early = (index lt first)*(phase_deg gt -180)
        if vecmax(early) eq 0
          echo "Error: the phase of $loop_case never rises above -180 degrees below unity, so its gain margin is not defined"
        end
        let after = vecmax(index*early) + 1
      end
      if after ge points
        let gain_margin_db = -gain_db[$&top]
        let top_mhz = real(frequency[$&top])/1e6
        echo "$margin_names[3] = $&gain_margin_db"
        echo "Note: the loop phase of $loop_case stays above -180 degrees up to the top of the sweep at $&top_mhz MHz, so the gain margin is read there"
      else
        let prior = after - 1
        let part = (-180 - phase_deg[$&prior])/(phase_deg[$&after] - phase_deg[$&prior])
        let gain_margin_db = -(gain_db[$&prior] + part*(gain_db[$&after] - gain_db[$&prior]))
        echo "$margin_names[3] = $&gain_margin_db"
      end
    end
  end
end
unset margin_names
