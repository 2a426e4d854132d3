# ---------------------------------------------------------------------------
# plots.py  eye and bit stream figures
# ---------------------------------------------------------------------------
import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np

SIZE_INCHES = (6.0, 4.0)
DPI         = 100
ONE_COLOUR  = "tab:blue"
ZERO_COLOUR = "tab:red"
MARK_COLOUR = "black"
LABEL_BOX   = {"facecolor": "white", "edgecolor": "none", "alpha": 0.8, "pad": 1.5}


def plot_eye(result, path, title):
    """Folded eye of an eye() result with its height and width marked, as a PNG."""
    figure, axes = plt.subplots(figsize=SIZE_INCHES, dpi=DPI)
    phase = result["trace_ui"]
    for trace, bit in zip(result["traces_mv"], result["trace_bits"]):
        axes.plot(phase, trace, color=ONE_COLOUR if bit else ZERO_COLOUR,
                  linewidth=0.6, alpha=0.35)

    # height at the best phase
    best = result["best_phase_ui"]
    low, high = result["zeros_high_mv"], result["ones_low_mv"]
    axes.annotate("", xy=(best, high), xytext=(best, low),
                  arrowprops={"arrowstyle": "<->", "color": MARK_COLOUR})
    axes.text(best + 0.03, low + 0.25 * (high - low), f"{result['eye_height_mv']:.1f} mV",
              color=MARK_COLOUR, va="center", bbox=LABEL_BOX)

    # width at the middle of the opening
    if result["eye_width_ui"] > 0:
        middle = (low + high) / 2
        axes.annotate("", xy=(result["right_ui"], middle), xytext=(result["left_ui"], middle),
                      arrowprops={"arrowstyle": "<->", "color": MARK_COLOUR, "linestyle": "--"})
        centre = (result["left_ui"] + result["right_ui"]) / 2
        axes.text(centre, middle + 0.08 * abs(high - low), f"{result['eye_width_ui']:.2f} UI",
                  color=MARK_COLOUR, ha="center", bbox=LABEL_BOX)

    axes.axhline(0.0, color="grey", linewidth=0.5)
    axes.set_xlim(phase[0], phase[-1])
    axes.set_xlabel("phase (UI)")
    axes.set_ylabel("ref - v (mV)")
    axes.set_title(title)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def plot_bits(sent, received, path, title):
    """Sent and received bits on one axis with the differing bits marked, as a PNG."""
    sent = np.asarray(sent)
    received = np.asarray(received)
    if sent.shape != received.shape or sent.ndim != 1:
        raise ValueError("sent and received must be aligned 1-D bit streams of equal length")

    figure, axes = plt.subplots(figsize=SIZE_INCHES, dpi=DPI)
    index = np.arange(sent.size)
    axes.step(index, sent + 1.5, where="post", color=ONE_COLOUR, label="sent")
    axes.step(index, received, where="post", color=ZERO_COLOUR, label="received")
    wrong = np.flatnonzero(sent != received)
    axes.plot(wrong + 0.5, np.full(wrong.size, 1.25), "x", color=MARK_COLOUR,
              label=f"{wrong.size} errors")

    axes.set_yticks([0, 1, 1.5, 2.5], ["0", "1", "0", "1"])
    axes.set_xlabel("bit")
    axes.set_title(title)
    axes.legend(loc="upper right", fontsize="small")
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def plot_sweep(results, chosen, path, title):
    """Bit errors against deskew code from a lane sweep, the chosen code marked."""
    codes = sorted(results)
    failed = [code for code in codes if results[code] is None]
    errors = [results[code] if results[code] is not None else 0 for code in codes]
    figure, axes = plt.subplots(figsize=SIZE_INCHES, dpi=DPI)
    axes.bar(codes, errors, width=1.6, color=ZERO_COLOUR)
    axes.plot(codes, errors, "o", color=ONE_COLOUR, markersize=3, label="code run")
    for code in failed:
        axes.axvspan(code - 0.8, code + 0.8, color="grey", alpha=0.3)
    axes.axvline(chosen, color=MARK_COLOUR, linestyle="--")
    axes.text(chosen + 0.8, max(errors + [1]) * 0.9, f"code {chosen}", color=MARK_COLOUR)
    axes.set_xlim(-1, 64)
    axes.set_xlabel("deskew code")
    axes.set_ylabel("bit errors")
    axes.legend(loc="upper right")
    axes.set_title(title)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def read_sweep(path):
    """Sweep results and chosen code from a lane code case file."""
    results, chosen = {}, None
    for line in open(path):
        if line.startswith("# sweep, deskew code and bit errors:"):
            for pair in line.split(":", 1)[1].split():
                code, errors = pair.split(":")
                results[int(code)] = None if errors == "x" else int(errors)
        elif line.split("=")[0].strip() == "deskew":
            chosen = int(line.split("=")[1])
    if not results or chosen is None:
        raise ValueError(f"{path} holds no sweep")
    return results, chosen


if __name__ == "__main__":
    import sys
    if len(sys.argv) != 3:
        sys.exit("usage: plots.py CASE_FILE PNG")
    sweep, code = read_sweep(sys.argv[1])
    plot_sweep(sweep, code, sys.argv[2], "Deskew sweep of the transistor lane, tt_0p70v_25c")
