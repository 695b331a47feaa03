"""The ngspice sweeps of the kit's devices, whose tables the sizing reads."""

DEVICES = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
