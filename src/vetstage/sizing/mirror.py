"""Output over reference current of the nfet mirror, read from the mirror sweep of each corner."""

import numpy as np

from vetstage.sweeps import tables
# table_path stays reachable here, because the table loader of the sizing reads it as mirror.table_path
from vetstage.sweeps.mirror import COLUMNS, table_path


class Mirror:
    """Output over reference current of the mirror at a density and a drain voltage, interpolated."""

    def __init__(self, path):
        rows = tables.read(path, COLUMNS, "mirror")
        if np.any(rows[:, 2] <= 0):
            raise ValueError(f"{path}: garbled or empty mirror table")
        self.densities = np.unique(rows[:, 0])
        self.rows = {density: rows[rows[:, 0] == density][:, 1:] for density in self.densities}
        if len(self.densities) < 2:
            raise ValueError(f"{path}: fewer than two densities")

    def ratio(self, density, vds):
        """Linear in log density between the swept densities, linear in VDS."""
        if not self.densities[0] <= density <= self.densities[-1]:
            raise ValueError(f"density {density * 1e6:.3g} uA/um outside the mirror table")
        values = [float(np.interp(vds, self.rows[value][:, 0], self.rows[value][:, 1])) for value in self.densities]
        return float(np.interp(np.log(density), np.log(self.densities), values))
