# Generates doc/lock_transient.png from a loop log of make lock_transient: python3 doc/plots/lock.py LOG --out PNG
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "sim"))
import loop_log  # noqa: E402

# Before injection and on the held and restart edges of lock entry the ring's edge is not the eighth
# after an injected one, so the error there reads several ns. Those points are drawn at the scale's edge.
ERROR_SCALE_PS = 400


def main():
    parser = argparse.ArgumentParser(description="DAC code, eight-period error and lock flag against reference cycle")
    parser.add_argument("log")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--run", help="the run named in the title (default: make lock_transient and the log's folder)")
    args = parser.parse_args()

    log = loop_log.read_log(args.log)
    cycles = log["cycles"]
    lock = loop_log.first_locked(log)
    step = int(log["figures"]["step_cycle"])
    measured = [(cycle, error) for cycle, error in zip(cycles, log["errors_ps"]) if error is not None]
    if not measured:
        raise SystemExit(f"lock.py: {args.log} has no eight-period error")

    figure, (code_axis, error_axis, flag_axis) = plt.subplots(
        3, 1, figsize=(8, 5.6), sharex=True, gridspec_kw={"height_ratios": [3, 3, 1]})
    code_axis.step(cycles, log["codes"], where="post", color="tab:blue", linewidth=1.2)
    code_axis.set_ylabel("DAC code")
    inside = [(cycle, error) for cycle, error in measured if abs(error) <= ERROR_SCALE_PS]
    outside = [(cycle, ERROR_SCALE_PS if error > 0 else -ERROR_SCALE_PS) for cycle, error in measured
               if abs(error) > ERROR_SCALE_PS]
    error_axis.plot(*zip(*measured), linewidth=0.6, color="tab:red", alpha=0.4)
    if inside:
        error_axis.plot(*zip(*inside), linestyle="none", marker=".", markersize=4, color="tab:red")
    if outside:
        error_axis.plot(*zip(*outside), linestyle="none", marker="x", markersize=4, color="tab:red",
                        label=f"beyond ±{ERROR_SCALE_PS} ps")
        error_axis.legend(loc="lower left", fontsize=8)
    error_axis.set_ylim(-ERROR_SCALE_PS * 1.08, ERROR_SCALE_PS * 1.08)
    error_axis.axhline(0, color="0.5", linewidth=0.8)
    error_axis.set_ylabel("eight-period error (ps)")
    flag_axis.step(cycles, log["locked"], where="post", color="tab:green", linewidth=1.2)
    flag_axis.set_yticks([0, 1])
    flag_axis.set_ylim(-0.2, 1.2)
    flag_axis.set_ylabel("locked")
    flag_axis.set_xlabel("reference cycle")

    for axis in (code_axis, error_axis, flag_axis):
        axis.axvline(lock, color="tab:green", linestyle="--", linewidth=1.0)
        axis.axvline(step, color="tab:purple", linestyle=":", linewidth=1.2)
        axis.grid(alpha=0.3)
    low = code_axis.get_ylim()[0]
    code_axis.text(lock, low, f"lock declared (cycle {lock}) ", ha="right", va="bottom", fontsize=8,
                   color="tab:green")
    code_axis.text(step, low, f" 300 ps phase step (cycle {step})", ha="left", va="bottom", fontsize=8,
                   color="tab:purple")

    run = args.run or f"make lock_transient CORNER={args.corner}, run folder {Path(args.log).parent}"
    figure.suptitle(f"Closed loop at {args.corner}, transistors with the extracted TDC and the logic in d_cosim\n"
                    f"{run}", fontsize=10)
    figure.tight_layout()
    figure.savefig(args.out, dpi=80, metadata={"Software": "doc/plots/lock.py"}, pil_kwargs={"optimize": True})
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
