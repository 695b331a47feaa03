"""What vetstage calibrate writes: the weights, the convergence record, the SNDR and a plot."""

import json
from pathlib import Path

import numpy as np

from vetstage.calibration import weights as weights_file

NOTE = "written by vetstage calibrate"


def write_sample(out, result):
    folder = Path(out) / f"seed_{result.seed}"
    weights_file.write(folder / "dac_weights.csv", result.stage.sides,
                       f"DAC step sizes of each side, normalised to Vr; {NOTE}, seed {result.seed}")
    lines = [f"# DMC weights after calibration against their target (gA actual over gA) Δ_i; {NOTE}",
             "element,estimated,target,error"]
    lines += [f"{index + 1},{estimate:.10f},{target:.10f},{estimate - target:.3e}"
              for index, (estimate, target) in enumerate(zip(result.weights, result.target))]
    (folder / "estimated.csv").write_text("\n".join(lines) + "\n")
    lines = [f"# calibrated SNDR of the test sine and rms weight error at each checkpoint; {NOTE}",
             "conversions,sndr_db,weight_error_rms," + ",".join(f"g{index + 1}" for index in range(len(result.weights)))]
    lines += [f"{count},{figure:.3f},{error:.3e}," + ",".join(f"{value:.10f}" for value in values)
              for count, figure, error, values in result.history]
    (folder / "convergence.csv").write_text("\n".join(lines) + "\n")
    return folder


def summary(results, values):
    worst = min(results, key=lambda result: result.calibrated_db)
    return {
        "note": NOTE,
        "parameters": values,
        "samples": [{"seed": result.seed, "raw_sndr_db": round(result.raw_db, 3),
                     "calibrated_sndr_db": round(result.calibrated_db, 3), "converged_after": result.converged_after,
                     "weight_error_rms": result.history[-1][2], "seconds": round(result.seconds, 2)}
                    for result in results],
        "worst_calibrated_sndr_db": round(worst.calibrated_db, 3),
        "worst_seed": worst.seed,
        "worst_raw_sndr_db": round(min(result.raw_db for result in results), 3),
        "most_conversions_to_converge": None if any(result.converged_after is None for result in results)
        else max(result.converged_after for result in results),
    }


def write_summary(out, results, values):
    path = Path(out) / "summary.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(summary(results, values), indent=1) + "\n")
    return path


def plot(out, results, step):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(7, 6), sharex=True)
    for result in results:
        counts = np.array([row[0] for row in result.history]) / 1e6
        upper.plot(counts, [row[1] for row in result.history], label=f"seed {result.seed}")
        lower.semilogy(counts, [max(row[2] / step * 100, 1e-4) for row in result.history])
    upper.set_ylabel("calibrated SNDR (dB)")
    lower.set_ylabel("rms weight error (% of ΔQS)")
    lower.set_xlabel("conversions (millions)")
    upper.grid(True)
    lower.grid(True)
    if len(results) <= 10:
        upper.legend(fontsize="small")
    path = Path(out) / "convergence.png"
    figure.savefig(path, dpi=100)
    pyplot.close(figure)
    return path
