varcx linear reference: {{title}}
* The net from tests/cases with linear drivers, as `varcx reduce` sees it: each wire's driver
* node hangs from a source through a resistance; a switching wire's source ramps from 0 to vdd.
* rusage prints ngspice's own analysis time, which the benchmark of the reduction reads.
.include "{{net}}"
.param vdd={{vdd}}
.options reltol=1e-4 abstol=1e-12 vntol=1e-7
{{drivers}}
xnet {{ports}} {{subckt}}
.control
set num_threads=1
tran {{step}} {{stop}} 0 {{step}}
{{measures}}
rusage time
.endc
.end
