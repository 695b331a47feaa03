"""The ngspice sweeps of the kit's devices, whose tables the sizing reads."""
