* {cell} function at {vdd} V, {process} and {temp} C, clock period {period}
.lib {models} mos_{process}
.temp {temp}
.include {netlist}

* SUPPLIES AND INPUTS
vdd VDD 0 {vdd}
vss VSS 0 0
vclk CLK 0 pwl({clock})
vd D 0 pwl({data})
vreset RESET_B 0 pwl({reset})
xdut {ports} {cell}

* SEQUENCE
.control
* An OpenMP build of ngspice runs two threads unless told otherwise.
set num_threads=1
* Trapezoidal steps ring at ten steps a period; gear does not. Below 0.4 V the
* currents and charges of the stack nets fall under the default abstol and
* chgtol, and at ss the step then shrank to nothing.
option method=gear abstol=1e-16 chgtol=1e-18
tran {step} {stop} 0 {step}
{measures}
.endc
.end
