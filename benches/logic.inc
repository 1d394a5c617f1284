* Self-test logic and its pins
.param vdigital={vdd} edge=50p test_start=2n
.param bridge_delay=20p

* Drive a bench pin through its source impedance
.subckt bench_pin node level=0
vlevel source 0 {level}
rsource source node 1k
csource node 0 20f
.ends

* Drive an 8-bit limit word, most significant bit first
.subckt bench_word b7 b6 b5 b4 b3 b2 b1 b0 value=0 high=1.8
xb7 b7 bench_pin level={high*(floor(value/128)-2*floor(value/256))}
xb6 b6 bench_pin level={high*(floor(value/64)-2*floor(value/128))}
xb5 b5 bench_pin level={high*(floor(value/32)-2*floor(value/64))}
xb4 b4 bench_pin level={high*(floor(value/16)-2*floor(value/32))}
xb3 b3 bench_pin level={high*(floor(value/8)-2*floor(value/16))}
xb2 b2 bench_pin level={high*(floor(value/4)-2*floor(value/8))}
xb1 b1 bench_pin level={high*(floor(value/2)-2*floor(value/4))}
xb0 b0 bench_pin level={high*(floor(value)-2*floor(value/2))}
.ends

* Reference clock, reset and test enable
vref_clk ref_clk_source 0 pulse(0 {vdigital} 2n {edge} {edge} {4n-edge} 8n)
rref_clk ref_clk_source ref_clk 1k
cref_clk ref_clk 0 20f

vrst_n rst_n_source 0 pwl(0 0 1n 0 {1n+edge} {vdigital})
rrst_n rst_n_source rst_n 1k
crst_n rst_n 0 20f

vtest_en test_en_source 0 pwl(0 0 {test_start} 0 {test_start+edge} {vdigital})
rtest_en test_en_source test_en 1k
ctest_en test_en 0 20f

* Limit pins
xcount_min count_min7 count_min6 count_min5 count_min4 count_min3 count_min2 count_min1 count_min0
+ bench_word value={count_min} high={vdigital}
xcount_max count_max7 count_max6 count_max5 count_max4 count_max3 count_max2 count_max1 count_max0
+ bench_word value={count_max} high={vdigital}

* Bridge the pins into the logic
* Node order follows the vectors of the self-test top, most significant bit first.
abridge_in
+ [ref_clk rst_n test_en div8
+  count_min7 count_min6 count_min5 count_min4 count_min3 count_min2 count_min1 count_min0
+  count_max7 count_max6 count_max5 count_max4 count_max3 count_max2 count_max1 count_max0]
+ [digital_ref_clk digital_rst_n digital_test_en digital_div8
+  digital_count_min7 digital_count_min6 digital_count_min5 digital_count_min4
+  digital_count_min3 digital_count_min2 digital_count_min1 digital_count_min0
+  digital_count_max7 digital_count_max6 digital_count_max5 digital_count_max4
+  digital_count_max3 digital_count_max2 digital_count_max1 digital_count_max0]
+ to_digital
.model to_digital adc_bridge in_low={vdigital/2} in_high={vdigital/2}
+ rise_delay={bridge_delay} fall_delay={bridge_delay}

* Run the self-test logic
aselftest
+ [digital_ref_clk digital_rst_n digital_test_en digital_div8
+  digital_count_min7 digital_count_min6 digital_count_min5 digital_count_min4
+  digital_count_min3 digital_count_min2 digital_count_min1 digital_count_min0
+  digital_count_max7 digital_count_max6 digital_count_max5 digital_count_max4
+  digital_count_max3 digital_count_max2 digital_count_max1 digital_count_max0]
+ [digital_count7 digital_count6 digital_count5 digital_count4
+  digital_count3 digital_count2 digital_count1 digital_count0
+  digital_done digital_pass digital_fail digital_window]
+ selftest_logic
.model selftest_logic d_cosim simulation="$ROOT/build/cosim/selftest_cosim.so" delay={bridge_delay}

* Bridge the results back to analog nodes
abridge_out
+ [digital_count7 digital_count6 digital_count5 digital_count4
+  digital_count3 digital_count2 digital_count1 digital_count0
+  digital_done digital_pass digital_fail digital_window]
+ [count7 count6 count5 count4 count3 count2 count1 count0 done pass fail window]
+ to_analog
.model to_analog dac_bridge out_low=0 out_high={vdigital} out_undef={vdigital/2}
+ t_rise={bridge_delay} t_fall={bridge_delay}

* Load the result pins
rcount7 count7 0 100k
rcount6 count6 0 100k
rcount5 count5 0 100k
rcount4 count4 0 100k
rcount3 count3 0 100k
rcount2 count2 0 100k
rcount1 count1 0 100k
rcount0 count0 0 100k
rdone done 0 100k
rpass pass 0 100k
rfail fail 0 100k
rwindow window 0 100k

