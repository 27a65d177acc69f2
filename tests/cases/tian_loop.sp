two-injection test loop: a chain from n that returns into nx through 1 kOhm, with 1 kOhm on n and 100 nF across the break
$chain
eout drive 0 $tail 0 -1
rreturn drive nx 1k
rforward n 0 1k
cbridge nx n 100n

* break
vbreak nx nb 0 ac 0
vforward nb n 0
ibreak 0 nb 0 ac 0

.control
set num_threads=1
set loop_case = "the test loop"
$runs
.include $include
.endc
.end
