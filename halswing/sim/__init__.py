"""The simulator runners, apart from the design's modules: ngspice (runs, the run's set-up, CPU time), Icarus (the
logic's build and its cocotb runs), the kit's cells, the machine's pool of process slots and the reader of ngspice's
wrdata tables."""
