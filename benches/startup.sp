Slitone start-up from a 10 ns supply ramp against the operating point
.include $ROOT/benches/macro.inc

* KLU, which gives the same figures as the default solver in less time
.option klu

.control
* Run the environment's code and tuning voltage, code 1 at 0.9 V unless a run sets others
source $ROOT/benches/startup_runs.ngs
.endc
.end
