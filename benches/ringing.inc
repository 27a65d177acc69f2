* ringing and overshoot of OUT after each of edge_times, read until window_ends, in the current transient plot

* uniform grid
set ringing_source = $curplot
linearize v(vin) v(out)
set ringing_grid = $curplot
let input = v(vin)
let record = v(out)
let points = length(time)
let last = points - 1
let grid = (time[last] - time[0])/last
let half = floor(40n/grid + 0.5)
let span = 2*half

* edges, their windows and the simulator's own steps
let starts = {$ringing_source}.edge_times
let stops = {$ringing_source}.window_ends
let count = length(starts)
if length(stops) ne count
  echo "Error: $&count edges against a different number of window ends"
end
let steps = {$ringing_source}.time
let largest = vecmax(steps[1, length(steps) - 1] - steps[0, length(steps) - 2])

* OUT less its centred 80 ns running mean, from the running integral
if largest gt 5.001n
  echo "Error: the record was simulated with steps of up to $&largest s, coarser than 5 ns"
else
  if points lt 4*span
    echo "Error: the record holds $&points points, too few for an 80 ns running mean"
  else
    let area = integ(record)
    let centres = time[half, last - half]
    let ripple = record[half, last - half] - (area[span, last] - area[0, last - span])/(span*grid)

    * ngspice refuses to index a vector of one value, so each edge is picked by a mask
    let positions = vector(count)
    let edge = 0
    while edge < count
      let start = mean(starts*(positions eq edge))*count
      let stop = mean(stops*(positions eq edge))*count
      let number = edge + 1
      if stop gt time[last] - 40n
        echo "Error: the record ends before the window of edge $&number closes"
      else
        * step from the input, taken before the edge and at the end of its window
        let first = floor((start - time[0])/grid)
        let final = floor((stop - time[0])/grid + 0.5)
        let size = input[final] - input[first]
        let direction = (size gt 0) - (size lt 0)
        let initial = record[first]
        let settled = record[final]

        * first grid point past 90 % of the step
        let covered = (record - initial)*direction ge 0.9*abs(size)
        let reached = vecmin(time + 1 - (time ge start)*covered)
        let opening = start + 0.3u
        if abs(size) lt 10m
          echo "Error: the input does not step at edge $&number"
        else
          if reached gt stop
            echo "Error: OUT never covers 90 % of the step of edge $&number"
          else
            if reached lt opening + 80n
              echo "Error: OUT covers 90 % of the step of edge $&number before its window opens"
            else
              let inside = (centres ge opening)*(centres le reached)
              let ringing_mv = 2*sqrt(2)*sqrt(mean(ripple^2*inside)/mean(inside))*1000
              let beyond = (time ge reached)*(time le stop)
              let overshoot_pct = vecmax((record - settled)*direction*beyond)/abs(size)*100
              echo "ringing_mv = $&ringing_mv"
              echo "overshoot_pct = $&overshoot_pct"
            end
          end
        end
      end
      let edge = edge + 1
    end
  end
end

setplot $ringing_source
destroy $ringing_grid
