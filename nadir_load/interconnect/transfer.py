import argparse
import sys
import tempfile

import numpy as np

from nadir_load.compare.meas_batch import CheckError, run_batch
from nadir_load.engine.pool import Job, Point, run_all
from nadir_load.interconnect import settings as settings_module
from nadir_load.interconnect.lines import cell_ports, fill, instance_ports, kit_values, receiver_output
from nadir_load.pads import decks, waveform

TEMPLATE = decks.DECKS / "transfer.sp"
STEP_V = 0.0005
GAIN = -1.0
SWEEP = "v-sweep"                # ngspice's name for the swept source's values
FIGURES = ("vil_v", "vih_v", "voh_v", "vol_v", "nm_low_v", "nm_high_v")

# Both runs take the gain from differences on the same 0.5 mV grid and interpolate the
# crossing linearly, so they may differ by the difference scheme alone; one grid step
# is far above that and far below a crossing taken at the wrong end or a gain of another sign.
BATCH_BOUND_V = STEP_V


def deck(settings, control="* no control block"):
    output = receiver_output(settings)
    ports = cell_ports(settings, settings.receiver, output, "[receiver] cell")
    return fill(TEMPLATE, {
        **kit_values(settings),
        "cell": settings.receiver,
        "ports": instance_ports(ports, {output: "out", "A": "in", "VDD": "vdd", "VSS": "vss"}),
        "control": control,
    })


def sweep(settings):
    return f"dc vin 0 {settings.vdd:g} {STEP_V:g}"


def transfer_job(settings):
    point = Point(label=("transfer",), alters=(), analysis=sweep(settings), stop=0.0, max_step=0.0,
                  context={"vdd": settings.vdd}, abscissa=SWEEP)
    return Job(name=f"transfer {settings.receiver} {settings.corner}", kind="transfer", deck=deck(settings),
               template="decks/transfer.sp", points=[point], options=decks.OPTIONS)


def unity_gain(vin, gain):
    """Input levels of the first and last crossing of the gain through -1, interpolated linearly."""
    above = gain > GAIN
    index = np.nonzero(above[1:] != above[:-1])[0]
    if len(index) < 2:
        raise waveform.WaveformError(f"the gain crosses {GAIN:g} {len(index)} times, wanted two or more")
    found = []
    for i in (index[0], index[-1]):
        found.append(float(vin[i] + (GAIN - gain[i]) * (vin[i + 1] - vin[i]) / (gain[i + 1] - gain[i])))
    if not (above[index[0]] and not above[index[-1]]):
        raise waveform.WaveformError("the gain does not fall through -1 first and rise through it last")
    return tuple(found)


def margins(vin, vout, vdd):
    """Unity-gain points and DC noise margins of an inverting transfer curve."""
    vin, vout = np.asarray(vin, dtype=float), np.asarray(vout, dtype=float)
    if len(vin) < 3 or np.any(np.diff(vin) <= 0):
        raise waveform.WaveformError("the sweep needs three or more rising input levels")
    gain = np.gradient(vout, vin)
    vil, vih = unity_gain(vin, gain)
    voh, vol = float(np.interp(vil, vin, vout)), float(np.interp(vih, vin, vout))
    figures = {"vil_v": vil, "vih_v": vih, "voh_v": voh, "vol_v": vol, "nm_low_v": vil - vol, "nm_high_v": voh - vih}
    figures["nm_low_pct"] = 100 * figures["nm_low_v"] / vdd
    figures["nm_high_pct"] = 100 * figures["nm_high_v"] / vdd
    figures["margin_pct"] = min(figures["nm_low_pct"], figures["nm_high_pct"])
    return figures


class TransferKind:
    settings = {"step_v": STEP_V, "gain": GAIN, "differences": "central"}

    @property
    def sources(self):
        return (TransferKind, margins, unity_gain, sweep)

    def vectors(self, point):
        return ["out"]

    def extend(self, point):
        return None

    def measure(self, data, point):
        return margins(data[SWEEP], data["out"], point.context["vdd"])


TRANSFER = TransferKind()


def noise_margin(settings, run=run_all):
    return run([transfer_job(settings)])[0][0]


# BATCH CHECK

def batch_deck(settings):
    control = "\n".join([
        ".control",
        "set num_threads=1",
        sweep(settings),
        "let gain = deriv(v(out))",
        f"meas dc vil_v when gain={GAIN:g} cross=1",
        f"meas dc vih_v when gain={GAIN:g} cross=last",
        f"meas dc voh_v find v(out) when gain={GAIN:g} cross=1",
        f"meas dc vol_v find v(out) when gain={GAIN:g} cross=last",
        "let nm_low_v = vil_v - vol_v",
        "let nm_high_v = voh_v - vih_v",
        # meas prints its own results
        "print nm_low_v nm_high_v",
        ".endc",
    ])
    return deck(settings, control)


def batch_margins(settings):
    with tempfile.TemporaryDirectory() as folder:
        return dict(zip(FIGURES, run_batch(batch_deck(settings), folder, names=FIGURES)))


def agrees(engine, batch):
    return all(abs(engine[name] - batch[name]) <= BATCH_BOUND_V for name in FIGURES)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="transfer", description="DC noise margins of the receiver from its "
                                                                  "transfer curve, checked by a batch .dc run")
    parser.add_argument("--config", default=str(settings_module.PATH))
    args = parser.parse_args(argv)
    settings = settings_module.load(args.config)
    engine = noise_margin(settings)
    try:
        batch = batch_margins(settings)
    except CheckError as err:
        print(f"transfer: {err}", file=sys.stderr)
        return 2
    print(f"{settings.receiver} at {settings.corner}, vdd {settings.vdd:g} V, input step {STEP_V * 1e3:g} mV")
    print(f"{'figure':<10} {'engine (V)':>11} {'batch (V)':>11} {'difference (mV)':>16}")
    for name in FIGURES:
        print(f"{name:<10} {engine[name]:>11.5f} {batch[name]:>11.5f} {1e3 * (engine[name] - batch[name]):>16.4f}")
    verdict = "pass" if agrees(engine, batch) else "FAIL"
    print(f"NM_L {engine['nm_low_pct']:.2f}% and NM_H {engine['nm_high_pct']:.2f}% of vdd, margin "
          f"{engine['margin_pct']:.2f}%; batch .dc check {verdict} within {BATCH_BOUND_V * 1e3:g} mV")
    return 0 if verdict == "pass" else 1


if __name__ == "__main__":
    sys.exit(main())
