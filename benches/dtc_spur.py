"""dtc bench at one corner: the DTC's delay table, then the model's fractional spur on it."""
import argparse
import math
import os
import re
import sys
import time
from pathlib import Path

from benches import rundeck
from benches.loop import BenchError, deck_figures, run_decks
from model import spur
from model.figures import ModelInputError

ROOT = Path(__file__).resolve().parent.parent

DECKS = ("dtc", "vco", "loop_filter", "pump_current", "pump_charge")

# figures the dtc deck must print, each judged or handed to the model
DTC_FIGURES = (["range_ps", "lsb_ps", "d0_ps", "bow_ps", "bow_full_ps", "top_code_in_use", "bow_top_code",
                "idtc_ua"]
               + [f"bit_ps_{bit}" for bit in range(spur.CODE_BITS)]
               + [f"delay_code{code}_ps" for code in range(0, spur.FULL_SCALE + 1, 31)]
               + [f"delay_code{code}_repeat{repeat}_ps" for code in (0, spur.FULL_SCALE) for repeat in (1, 2)]
               + ["power_uw"])
CHARGE_FIGURES = ["charge_fc_m100", "charge_fc_m10", "charge_fc_0", "charge_fc_p10", "charge_fc_p100",
                  "arbiter_offset_ps"]
BLEED_FIGURES = [f"bleed_lsb_na_{level}" for level in ("lo", "mid", "hi")]

# The band search counts bands 4 and 12 at its second trial and 5 to 11 after it for every
# channel at tt, ss and ff, so the vco deck runs those. A band it reaches beyond them in some
# sample is run afterwards.
SPUR_BANDS = tuple(range(4, 13))
BAND_LOOP = re.compile(r"^foreach band 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15[ \t]*$", re.M)
# The model reads no supply pushing, so the copy leaves out those two runs (about 7 % of the deck).
PUSHING = re.compile(r"^\* lock band at 0\.9 V with vreg 50 mV.*?^echo \"vreg_v = \$vreg_nominal\"[ \t]*\n",
                     re.M | re.S)
def need(values, names, deck):
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"the {deck} deck printed no {', '.join(missing)}")


def spur_rows(values):
    """The model's fractional spur, the offset loop's own tone and the channels that set them, as printed lines."""
    try:
        result = spur.fractional_spur(values)
    except ModelInputError as error:
        raise BenchError(f"the spur model cannot run: {error}") from None
    level, worst = result["frac_spur_dbc"], result["worst"]
    tone, loudest = result["offset_tone_dbc"], result["worst_tone"]
    for name, value in (("spur", level), ("offset loop's tone", tone)):
        if not math.isfinite(value):
            raise BenchError(f"the spur model gave the {name} as {value} dBc")
    return [f"frac_spur_dbc = {level:.3f}",
            f"spur_channel_mhz = {worst['channel']}",
            f"spur_band = {worst['band']}",
            f"spur_gain_error_pct = {worst['gain_error'] * 100:.2f}",
            f"spur_offset_mhz = {worst['offset_mhz']:.4f}",
            f"offset_tone_dbc = {tone:.3f}",
            f"offset_tone_channel_mhz = {loudest['channel']}",
            f"offset_tone_offset_khz = {loudest['tone_khz']:.2f}"]


def narrowed_vco(bands):
    """The vco deck's text with its band loop narrowed to the given bands and without its pushing runs."""
    text, count = BAND_LOOP.subn("foreach band " + " ".join(map(str, bands)), (ROOT / "benches/vco.sp").read_text())
    if count != 1:
        raise BenchError("benches/vco.sp has no band loop over 0 to 15 to narrow")
    text, count = PUSHING.subn("", text)
    if count != 1:
        raise BenchError("benches/vco.sp has no supply pushing runs to leave out")
    return text


def band_lines(text, bands):
    """A vco log's band-table lines (f_b, cvtune_b) of the given bands."""
    pattern = re.compile(rf"^\s*(f_b|cvtune_b)({'|'.join(map(str, bands))})_\w+\s*=.*$", re.M)
    return "".join(match.group(0) + "\n" for match in pattern.finditer(text))


def missing_bands(text, vdd):
    """Bands the band search counts that a vco log lacks."""
    values = deck_figures(text, "vco")
    try:
        _, missing = spur.searched_bands(spur.band_table(values), vdd)
    except ModelInputError as error:
        raise BenchError(f"the vco deck's band table cannot be read: {error}") from None
    return sorted(missing)


def write_deck(workdir, name, text):
    folder = workdir / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    return folder / f"{name}.sp"


def report(logs, vdd):
    """Printed lines of the bench from the decks' logs (name -> text)."""
    figures = {deck: deck_figures(text, deck) for deck, text in logs.items()}
    need(figures["dtc"], DTC_FIGURES, "dtc")
    need(figures["pump_charge"], CHARGE_FIGURES, "pump_charge")
    need(figures["pump_current"], BLEED_FIGURES, "pump_current")

    values = {}
    for deck in ("vco", "loop_filter", "pump_current", "pump_charge", "dtc"):
        values.update(figures[deck])
    values["vdd"] = vdd

    lines = [f"{name} = {value:.6g}" for name, value in figures["dtc"].items()]
    lines += [f"{name} = {figures['pump_charge'][name]:.6g}" for name in CHARGE_FIGURES]
    lines += [f"{name} = {figures['pump_current'][name]:.6g}" for name in BLEED_FIGURES]
    return lines + spur_rows(values)


def main(argv=None):
    args = rundeck.bench_arguments(argparse.ArgumentParser(description=__doc__)).parse_args(argv)
    corner, workdir = rundeck.bench_place(args, "dtc")
    vdd = float(os.environ.get("SIGNOFF_VDD", rundeck.CORNERS[corner]["vdd"]))
    started = time.time()

    decks = {name: ROOT / f"benches/{name}.sp" for name in DECKS}
    decks["vco"] = write_deck(workdir, "vco", narrowed_vco(SPUR_BANDS))
    _, spent = run_decks(decks, corner, workdir, args.core)
    logs = {name: (workdir / name / f"{name}.log").read_text() for name in DECKS}

    # bands that the search reaches beyond the first run, until it reaches no other
    for attempt in range(1, spur.BANDS):
        missing = missing_bands(logs["vco"], vdd)
        if not missing:
            break
        name = f"vco_more{attempt}"
        deck = write_deck(workdir, name, narrowed_vco(missing))
        _, more = run_decks({name: deck}, corner, workdir, args.core)
        spent.update(more)
        logs["vco"] += band_lines((workdir / name / f"{name}.log").read_text(), missing)

    model_started = time.process_time()
    lines = report(logs, vdd)
    model_seconds = time.process_time() - model_started

    for line in lines:
        print(line)
    rundeck.report_cpu(spent, model_seconds, started)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"dtc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
