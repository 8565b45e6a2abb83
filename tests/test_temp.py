import pytest

from meas import temp
from meas.table import MeasureError, read

VOLTS = [round(0.2 + 0.1 * step, 3) for step in range(15)]


def line(*fields):
    return " ".join(f"{field:.9g}" if isinstance(field, float) else str(field) for field in fields)


def write(path, columns, lines):
    path.write_text("\n".join([" ".join(columns)] + lines) + "\n")
    return read(path, columns)


def sequencer_trail(frequency):
    """Codes the sequencer measures for a frequency(code) at vdd/2, as the bench visits them."""
    code, seen = 0, []
    for bit in range(4, -1, -1):
        trial = code | 1 << bit
        seen.append(trial)
        if frequency(trial) >= temp.TARGET:
            code = trial
    seen += [code, 30 if code == 31 else code + 1]
    return list(dict.fromkeys(seen))


def search_lines(chosen, frequency, early=()):
    """One row a code, read from 41 ns, or from 14 ns for the codes in early."""
    return [line(chosen, code, 0.9, 14e-9 if code in early else 41e-9, frequency(code))
            for code in sequencer_trail(frequency)]


def sweep_lines(chosen, run, code, frequency):
    return [line(chosen, run, code, volts, frequency(volts)) for volts in VOLTS]


def straight_sweeps(code_cold, code_hot):
    """Both sweeps at 150 MHz/V, reaching 2.4 GHz at 0.7 V hot and at 1.1 V cold."""
    return (sweep_lines(-40, 125, code_cold, lambda volts: 2.4e9 + 150e6 * (volts - 0.7))
            + sweep_lines(125, -40, code_hot, lambda volts: 2.4e9 + 150e6 * (volts - 1.1)))


def steep_bank(code):
    return 2.44e9 - 100e6 * (code - 16)


def tables(tmp_path, search, sweep):
    return (write(tmp_path / "search.tsv", temp.SEARCH_COLUMNS, search),
            write(tmp_path / "sweep.tsv", temp.SWEEP_COLUMNS, sweep))


def values(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def bank(offset):
    # 20 MHz a code, code 16 at 2.4 GHz + offset
    return lambda code: 2.4e9 + offset - 20e6 * (code - 16)


def test_search_follows_the_sequencer():
    # 2.407 and 2.387 GHz around the target: code 16 is kept, code 17 is farther
    assert temp.search_code({code: bank(7e6)(code) for code in range(32)}) == 16
    # 2.413 and 2.393 GHz: the search stops at 16, and 17 is nearer
    assert temp.search_code({code: bank(13e6)(code) for code in range(32)}) == 17
    # exactly halfway keeps the searched code
    assert temp.search_code({code: bank(10e6)(code) for code in range(32)}) == 16
    # every code above the target: 31, against 30
    assert temp.search_code({code: 2.6e9 - 1e6 * code for code in range(32)}) == 31
    # every code below the target: 0, against 1
    assert temp.search_code({code: 2.2e9 - 1e6 * code for code in range(32)}) == 0


def test_known_answer(tmp_path):
    # 150 MHz/V through 2.4 GHz at 0.7 V (hot, on the cold code) and at 1.1 V (cold, on the hot code)
    search = search_lines(-40, bank(7e6)) + search_lines(125, bank(27e6))
    sweep = straight_sweeps(16, 17)
    got = values(temp.figures(*tables(tmp_path, search, sweep)))
    assert got["code_cold"] == 16
    assert got["code_hot"] == 17
    assert got["vctrl_hot_v"] == pytest.approx(0.7, abs=1e-4)
    assert got["vctrl_cold_v"] == pytest.approx(1.1, abs=1e-4)
    assert got["vctrl_min_v"] == pytest.approx(0.7, abs=1e-4)
    assert got["vctrl_max_v"] == pytest.approx(1.1, abs=1e-4)
    assert got["freq_cold_ghz"] == pytest.approx(2.407)


@pytest.mark.parametrize("cold_volts, hot_volts", [(0.55, 1.25), (1.25, 0.55)])
def test_lower_and_higher_in_either_order(tmp_path, cold_volts, hot_volts):
    search = search_lines(-40, bank(0)) + search_lines(125, bank(0))
    sweep = (sweep_lines(-40, 125, 16, lambda volts: 2.4e9 + 150e6 * (volts - hot_volts))
             + sweep_lines(125, -40, 16, lambda volts: 2.4e9 + 150e6 * (volts - cold_volts)))
    got = values(temp.figures(*tables(tmp_path, search, sweep)))
    assert got["vctrl_min_v"] == pytest.approx(0.55, abs=1e-4)
    assert got["vctrl_max_v"] == pytest.approx(1.25, abs=1e-4)
    assert got["vctrl_hot_v"] == pytest.approx(hot_volts, abs=1e-4)


def test_bent_curve_interpolates_its_own_segment():
    # steep below 0.55 V and flat above it; 2.4 GHz lies between the grid points 0.5 and 0.6 V
    def frequency(volts):
        return 2.3e9 + (300e6 * (volts - 0.2) if volts < 0.55 else 105e6 + 50e6 * (volts - 0.55))
    low, high = frequency(0.5), frequency(0.6)
    assert temp.crossing([(volts, frequency(volts)) for volts in VOLTS]) == pytest.approx(
        0.5 + 0.1 * (2.4e9 - low) / (high - low))


def test_missing_crossing_fails(tmp_path):
    search = search_lines(-40, bank(0)) + search_lines(125, bank(0))
    sweep = (sweep_lines(-40, 125, 16, lambda volts: 2.1e9 + 150e6 * volts)
             + sweep_lines(125, -40, 16, lambda volts: 2.4e9 + 150e6 * (volts - 0.9)))
    with pytest.raises(MeasureError, match="no crossing"):
        temp.figures(*tables(tmp_path, search, sweep))


def test_falling_crossing_fails():
    with pytest.raises(MeasureError, match="falls"):
        temp.crossing([(volts, 2.4e9 - 150e6 * (volts - 0.9)) for volts in VOLTS])


def test_failed_sweep_point_fails():
    points = [(volts, 0.0 if volts == 1.3 else 2.4e9 + 150e6 * (volts - 0.9)) for volts in VOLTS]
    with pytest.raises(MeasureError, match="1.3 V"):
        temp.crossing(points)


def test_short_sweep_fails():
    with pytest.raises(MeasureError, match="span"):
        temp.crossing([(volts, 2.4e9 + 150e6 * (volts - 0.9)) for volts in VOLTS if volts <= 1.4])


def test_sweep_on_another_code_fails(tmp_path):
    search = search_lines(-40, bank(7e6)) + search_lines(125, bank(7e6))
    sweep = straight_sweeps(17, 16)
    with pytest.raises(MeasureError, match="chosen at -40 C is 16"):
        temp.figures(*tables(tmp_path, search, sweep))


def test_search_missing_a_code_fails(tmp_path):
    search = search_lines(-40, bank(7e6))[1:] + search_lines(125, bank(7e6))
    sweep = straight_sweeps(16, 16)
    with pytest.raises(MeasureError, match="no frequency for code 16"):
        temp.figures(*tables(tmp_path, search, sweep))


def test_missing_extreme_fails(tmp_path):
    search = search_lines(-40, bank(7e6))
    sweep = sweep_lines(-40, 125, 16, lambda volts: 2.4e9 + 150e6 * (volts - 0.7))
    with pytest.raises(MeasureError, match="125 C"):
        temp.figures(*tables(tmp_path, search, sweep))


def test_trials_decided_early_give_the_same_code(tmp_path):
    # codes 16, 24 and 20 at 2.447, 2.287 and 2.367 GHz lie clear of the target; 18 and 19 are read in full
    search = search_lines(-40, bank(47e6), early=(16, 24, 20)) + search_lines(125, bank(27e6))
    sweep = straight_sweeps(18, 17)
    got = values(temp.figures(*tables(tmp_path, search, sweep)))
    assert (got["code_cold"], got["code_hot"]) == (18, 17)
    assert got["freq_cold_ghz"] == pytest.approx(2.407)


def test_code_taken_over_the_searched_one(tmp_path):
    # 2.413 and 2.393 GHz: the search stops at 16 and takes 17, so 16 and 17 are the compared pair
    assert temp.search_pair({code: bank(13e6)(code) for code in range(32)}) == (16, 17)
    search = search_lines(-40, bank(13e6), early=(24, 20)) + search_lines(125, bank(27e6))
    sweep = straight_sweeps(17, 17)
    got = values(temp.figures(*tables(tmp_path, search, sweep)))
    assert got["code_cold"] == 17
    assert got["freq_cold_ghz"] == pytest.approx(2.393)


def test_early_read_near_the_target_fails(tmp_path):
    # code 18 at 2.387 GHz is 13 MHz from the target, too near to be decided early
    search = search_lines(-40, bank(27e6), early=(18,)) + search_lines(125, bank(27e6))
    sweep = straight_sweeps(17, 17)
    with pytest.raises(MeasureError, match="code 18 at -40 C was decided on an early read"):
        temp.figures(*tables(tmp_path, search, sweep))


def test_code_compared_on_an_early_read_fails(tmp_path):
    # 100 MHz a code: code 16 at 2.44 GHz is kept early and then compared with code 17 at 2.34 GHz
    search = search_lines(-40, steep_bank, early=(16,)) + search_lines(125, bank(27e6))
    sweep = straight_sweeps(16, 17)
    with pytest.raises(MeasureError, match="code 16 at -40 C was compared on an early read"):
        temp.figures(*tables(tmp_path, search, sweep))


def test_full_read_replaces_an_early_one(tmp_path):
    search = (search_lines(-40, steep_bank, early=(16,)) + [line(-40, 16, 0.9, 41e-9, 2.441e9)]
              + search_lines(125, bank(27e6)))
    sweep = straight_sweeps(16, 17)
    got = values(temp.figures(*tables(tmp_path, search, sweep)))
    assert got["code_cold"] == 16
    assert got["freq_cold_ghz"] == pytest.approx(2.441)


def test_code_read_twice_in_full_fails(tmp_path):
    search = (search_lines(-40, bank(27e6)) + [line(-40, 17, 0.9, 41e-9, 2.407e9)]
              + search_lines(125, bank(27e6)))
    sweep = straight_sweeps(17, 17)
    with pytest.raises(MeasureError, match="code 17 at -40 C is given twice"):
        temp.figures(*tables(tmp_path, search, sweep))


def test_garbled_case_fails():
    with pytest.raises(MeasureError, match="not a number"):
        temp.measure("tests/cases/temp_search_good.tsv", "tests/cases/temp_sweep_garbled.tsv",
                     "tests/cases/taps_good.tsv")


def test_good_case_from_the_bench():
    # tt: codes 16 and 8 are decided on their early reads at both extremes. Code 11 (2.95 MHz above) beats
    # code 12 (14.95 MHz below) at -40 C and crosses between 0.7 and 0.8 V at 125 C; code 12 crosses
    # between 0.9 and 1.0 V at -40 C
    got = values(temp.measure("tests/cases/temp_search_good.tsv", "tests/cases/temp_sweep_good.tsv",
                              "tests/cases/taps_good.tsv"))
    assert (got["code_cold"], got["code_hot"]) == (11, 12)
    assert got["freq_cold_ghz"] == pytest.approx(2.40295, abs=1e-4)
    assert got["vctrl_min_v"] == pytest.approx(0.7 + 0.1 * (2.4e9 - 2.3924e9) / (2.4083e9 - 2.3924e9), abs=6e-4)
    assert got["vctrl_max_v"] == pytest.approx(0.9 + 0.1 * (2.4e9 - 2.38398e9) / (2.40038e9 - 2.38398e9), abs=6e-4)
    assert got["tap_departure_max_mv"] == pytest.approx(6)


def test_missing_file_fails(tmp_path):
    assert temp.main(["temp", str(tmp_path / "none.tsv"), "tests/cases/temp_sweep_good.tsv",
                      "tests/cases/taps_good.tsv"]) == 1
    assert temp.main(["temp", "tests/cases/temp_search_good.tsv", "tests/cases/temp_sweep_good.tsv",
                      str(tmp_path / "none.tsv")]) == 1
