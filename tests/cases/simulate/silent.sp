silent bench, a deliberate test case that prints no figure
vvdd      vdd     0       {vdd}
rload     vdd     0       1k
.control
set num_threads=1
op
.endc
.end
