import pytest

from model.__main__ import main

SUPPORT = ("vdd = 1.8\nfilter_c1_pf = 0.8\nfilter_r2_kohm = 14\nfilter_c2_pf = 30\nfilter_r3_kohm = 1\n"
           + "".join(f"icp_up_ua_{side} = 260\nicp_dn_ua_{side} = 260\n" for side in ("lo", "mid", "hi")))
LADDER = "".join(f"f_b{band}_v{level} = {2560 - 24 * band + 80 * (volts - 0.9)}\n"
                 for band in range(16) for level, volts in ((400, 0.4), (900, 0.9), (1400, 1.4))) \
    + "".join(f"cvtune_b{band}_ff = 600\n" for band in range(16))


def printed(text):
    return dict((name.strip(), float(value)) for name, value in
                (line.split("=") for line in text.splitlines() if line.strip()))


def test_band_figures_from_a_table_alone(tmp_path, capsys):
    path = tmp_path / "vco.log"
    path.write_text("ngspice chatter\n" + LADDER)
    assert main([str(path)]) == 0
    out = capsys.readouterr()
    assert printed(out.out) == {"band_low_mhz": 2160, "band_high_mhz": 2600, "band_overlap_mhz": 56}
    assert "no inputs for bw_min_mhz" in out.err


def test_loop_figures_from_two_files(tmp_path, capsys):
    (tmp_path / "vco.log").write_text(LADDER)
    (tmp_path / "support").write_text(SUPPORT)
    assert main([str(tmp_path / "vco.log"), str(tmp_path / "support"), "--only", "dynamics"]) == 0
    figures = printed(capsys.readouterr().out)
    assert set(figures) == {"bw_min_mhz", "bw_max_mhz", "pm_min_deg"}
    assert 1.0 < figures["bw_min_mhz"] < figures["bw_max_mhz"] < 2.0


def test_missing_input_fails_with_its_name(tmp_path, capsys):
    (tmp_path / "all").write_text(LADDER + SUPPORT.replace("filter_r3_kohm = 1\n", ""))
    assert main([str(tmp_path / "all"), "--only", "dynamics"]) == 1
    out = capsys.readouterr()
    assert out.out == ""
    assert "filter_r3_kohm" in out.err


def test_garbled_input_fails(tmp_path, capsys):
    (tmp_path / "all").write_text(LADDER.replace("f_b3_v900 = 2488.0", "f_b3_v900 = 2488.0.1"))
    assert main([str(tmp_path / "all")]) == 1
    out = capsys.readouterr()
    assert "garbled figure f_b3_v900" in out.err
    assert "band_low_mhz" not in out.out


def test_missing_file_fails(tmp_path, capsys):
    assert main([str(tmp_path / "absent")]) == 2
    assert "no such file" in capsys.readouterr().err


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_case_file_of_each_corner(corner, capsys):
    from pathlib import Path
    path = Path(__file__).parent / "cases" / "model" / f"{corner}.txt"
    if not path.is_file():
        pytest.fail(f"{path} is missing")
    assert main([str(path), "--only", "bands"]) == 0
    figures = printed(capsys.readouterr().out)
    typed = printed("\n".join(line for line in path.read_text().splitlines()
                              if line.startswith("band_")))
    # the model's band figures agree with the ones the vco bench printed itself
    for name in ("band_low_mhz", "band_high_mhz", "band_overlap_mhz"):
        assert figures[name] == pytest.approx(typed[name], abs=0.01)
