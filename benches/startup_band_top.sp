Slitone start-up at the top of band code 0
.include $ROOT/benches/macro.inc

* KLU, which gives the same figures as the default solver in less time
.option klu

.control
* Run code 0 at 0.2 V, the top of the only band that covers the lock range at slow, where the
* tank's resistance is highest
alterparam band1_set=0
alterparam band0_set=0
alterparam vtune_set=0.2
source $ROOT/benches/startup_runs.ngs
.endc
.end
