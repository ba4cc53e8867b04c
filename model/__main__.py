"""python -m model FIGURES...: the model's figures from bench logs of one corner."""
import argparse
import math
import sys

from model import bands, cold_start, figures, loop_gain, spur
from model.figures import ModelInputError

# inputs by which a group is recognised as given at all
GROUPS = {
    "bands": ("f_b",),
    "dynamics": ("f_b", "filter_", "icp_up_ua_"),
    "cold_start": ("f_b", "filter_", "icp_up_ua_"),
    "spur": ("f_b", "filter_", "icp_up_ua_", "delay_code", "charge_fc_", "bleed_lsb_na_"),
}
PRINTED = {
    "bands": ("band_low_mhz", "band_high_mhz", "band_overlap_mhz"),
    "dynamics": ("bw_min_mhz", "bw_max_mhz", "pm_min_deg"),
    "cold_start": ("cold_start_us",),
    "spur": ("frac_spur_dbc", "offset_tone_dbc"),
}


def given(values, group):
    return all(any(name.startswith(prefix) for name in values) for prefix in GROUPS[group])


def sequence_of(values):
    """The sequencer's cycle counts, where an input file overrides them."""
    counts = {}
    for field in ("settle_cycles", "band_settle_cycles", "count_cycles", "pipeline_cycles"):
        if field in values:
            number = figures.need(values, field, "the sequencer")
            if number < 0 or number != int(number):
                raise ModelInputError(f"{field} must be a whole number of cycles, not {number}")
            counts[field] = int(number)
    return cold_start.Sequence(**counts)


def compute(values, group):
    table = bands.tuning_table(values)
    if group == "bands":
        return dict(band_low_mhz=bands.band_low_mhz(table), band_high_mhz=bands.band_high_mhz(table),
                    band_overlap_mhz=bands.band_overlap_mhz(table))
    if group == "dynamics":
        return loop_gain.dynamics(values, table)
    if group == "cold_start":
        return cold_start.cold_start(values, table, sequence_of(values))
    return spur.fractional_spur(values, table)


def detail(group, result):
    if group == "dynamics":
        return list(result["rows"].items())
    if group in ("cold_start", "spur"):
        return [("worst", result["worst"])]
    return []


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m model", description=__doc__)
    parser.add_argument("files", nargs="+", help="files of `name = value` lines (bench logs)")
    parser.add_argument("--only", action="append", choices=sorted(PRINTED), default=None,
                        help="compute only these groups; a missing input then fails")
    parser.add_argument("--detail", action="store_true", help="print the rows that set each figure on stderr")
    arguments = parser.parse_args(argv)

    try:
        values = figures.read(arguments.files)
    except ModelInputError as error:
        print(f"model: {error}", file=sys.stderr)
        return 2

    failed = False
    for group in PRINTED:
        asked = arguments.only is not None and group in arguments.only
        if arguments.only is not None and not asked:
            continue
        if not asked and not given(values, group):
            print(f"model: no inputs for {', '.join(PRINTED[group])}", file=sys.stderr)
            continue
        try:
            result = compute(values, group)
        except (ModelInputError, cold_start.ColdStartError) as error:
            print(f"model: {', '.join(PRINTED[group])} not computed: {error}", file=sys.stderr)
            failed = True
            continue
        for name in PRINTED[group]:
            if math.isfinite(result[name]):
                print(f"{name} = {result[name]:.6g}")
            else:
                print(f"model: {name} is not finite", file=sys.stderr)
                failed = True
        sys.stdout.flush()
        if arguments.detail:
            for label, row in detail(group, result):
                print(f"model: {label}: {row}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
