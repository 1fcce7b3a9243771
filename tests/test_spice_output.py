# ============================================================================
# test_spice_output.py   Readers against real and garbled ngspice output
# ============================================================================

from pathlib import Path

import pytest

from sutchoprfdet.spice_output import read_figures, read_wrdata, require

CASES = Path(__file__).parent / "cases"


# ----------------------------------------------------------------------------
# wrdata
# ----------------------------------------------------------------------------

def test_rc_port_reads_as_24_complex_points():
    data = read_wrdata(CASES / "rc_port.dat", columns=3)
    assert data.shape == (24, 3)
    assert data[0] == pytest.approx([2.3e9, 50.0, -69.1978013])
    assert data[-1, 0] == pytest.approx(2.6e9)


def test_wrong_column_count_is_refused():
    with pytest.raises(ValueError, match=r"rc_port.dat:1: expected 2 columns, found 3"):
        read_wrdata(CASES / "rc_port.dat", columns=2)


@pytest.mark.parametrize("name, message", [
    ("truncated_row.dat",   r"truncated_row.dat:5: expected 3 columns, found 2"),
    ("text_field.dat",      r"text_field.dat:4: expected a finite number, found 'singular'"),
    ("nan_value.dat",       r"nan_value.dat:6: expected a finite number, found 'nan'"),
    ("scale_backwards.dat", r"scale_backwards.dat:6: expected a scale above 2.33913043e\+09"),
    ("empty.dat",           r"empty.dat: expected ngspice output, found an empty file"),
    ("absent.dat",          r"absent.dat: expected an ngspice output file, found none"),
])
def test_garbled_wrdata_fails_with_file_and_line(name, message):
    with pytest.raises(ValueError, match=message):
        read_wrdata(CASES / name, columns=3)


# ----------------------------------------------------------------------------
# name = number figures
# ----------------------------------------------------------------------------

def test_figures_read_from_deck_file():
    figures = read_figures(CASES / "detected.txt")
    assert figures == {"v_on": 2.15e-4, "v_off": 1.5e-5}


def test_figures_picked_out_of_a_log():
    figures = read_figures(CASES / "run_log.txt", known=("v_on", "v_off"))
    assert figures == {"v_on": 2.15e-4, "tdelay": 1.0e-9, "v_off": 1.5e-5}


def test_name_without_number_fails():
    with pytest.raises(ValueError, match=r"detected_no_number.txt:2: expected a finite number for 'v_on'"):
        read_figures(CASES / "detected_no_number.txt")


def test_known_name_with_text_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("v_on = failed\n")
    with pytest.raises(ValueError, match=r"run.log:1: expected a finite number for 'v_on', found 'failed'"):
        read_figures(log, known=("v_on",))


def test_missing_figure_is_named():
    figures = read_figures(CASES / "detected_missing.txt")
    with pytest.raises(ValueError, match=r"found no v_on among \['v_off'\]"):
        require(figures, ["v_on", "v_off"])
