* ngspice start-up for the project's own runs, with the settings that signoff
* gives the kit's runs, so make targets and benches simulate alike
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
