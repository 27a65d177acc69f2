ringing test record: 1 V up at 1 us and down at 8 us, OUT shaped by shape(t) after each edge
.func shape(t) = {$shape}

vin vin 0 pwl(0 0.2 1u 0.2 1.02u 1.2 8u 1.2 8.02u 0.2)
bout $node 0 v = time < 8u ? 0.2 + shape(max(time - 1u, 0)) : 1.2 - shape(time - 8u)
rout $node 0 1k

.control
set num_threads=1
tran $step $stop 0 $largest
compose edge_times values 1u 8u
compose window_ends values 7.9u 14.9u
.include $include
.endc
.end
