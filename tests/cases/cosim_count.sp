Self-test count through d_cosim

.options noinit
.param vdd=1.8
.param count_min=78
.param count_max=82
.include $ROOT/benches/logic.inc

* Counted clock at 312.5 MHz, so 80 counts
vdiv8 div8_source 0 pulse(0 {vdigital} 0.37n {edge} {edge} {1.6n-edge} 3.2n)
rdiv8 div8_source div8 1k
cdiv8 div8 0 20f

.control
set num_threads=1
save ref_clk div8 test_en count7 count6 count5 count4 count3 count2 count1 count0 done pass fail
tran 10p 400n

* Read the result at the end of the run
let last = length(time) - 1
let threshold = 0.9
let count = 128*(v(count7)[last] gt threshold) + 64*(v(count6)[last] gt threshold)
+ + 32*(v(count5)[last] gt threshold) + 16*(v(count4)[last] gt threshold)
+ + 8*(v(count3)[last] gt threshold) + 4*(v(count2)[last] gt threshold)
+ + 2*(v(count1)[last] gt threshold) + (v(count0)[last] gt threshold)
let done_flag = v(done)[last] gt threshold
let pass_flag = v(pass)[last] gt threshold
let fail_flag = v(fail)[last] gt threshold
echo "count = $&count"
echo "done = $&done_flag"
echo "pass = $&pass_flag"
echo "fail = $&fail_flag"
.endc

.end
