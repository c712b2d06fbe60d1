import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import model_bench  # noqa: E402
from model_bench import BenchError  # noqa: E402


def column_figures(sense=(250.0, 200.0), test_sense=(120.0, 100.0), phase_s=0.7e-9, test_phase_s=0.4e-9):
    return {
        "c_clk": [10e-9], "wr1": [10.8e-9], "ts1": [10.8e-9 + phase_s], "c_dwl": [10.9e-9],
        "wr3": [50.8e-9], "ts3": [50.8e-9 + test_phase_s], "c_dwl3": [50.9e-9],
        "c_phase_l": [12.0e-9], "c_q": [12.5e-9], "c_phase_l2": [32.0e-9], "c_q2": [32.6e-9],
        "sense_split_mv": list(sense), "test_sense_split_mv": list(test_sense),
    }


def test_column_parameters_known_answer():
    parameters = model_bench.column_parameters(column_figures())
    assert parameters["phase_s_ns"] == pytest.approx(0.7)
    assert parameters["test_phase_s_ns"] == pytest.approx(0.4)
    assert parameters["output_fall_ns"] == pytest.approx(0.5)
    assert parameters["output_rise_ns"] == pytest.approx(0.6)
    assert parameters["chain_ns"] == pytest.approx(0.6)
    assert parameters["test_chain_ns"] == pytest.approx(0.3)
    # worst splits 200 and 100 mV over 0.3 ns
    assert parameters["slew_mv_per_ns"] == pytest.approx(1000.0 / 3)
    assert parameters["split_delay_ns"] == pytest.approx(0.1)


def test_column_parameters_take_the_smaller_split_in_either_order():
    first = model_bench.column_parameters(column_figures(sense=(200.0, 250.0), test_sense=(100.0, 120.0)))
    second = model_bench.column_parameters(column_figures(sense=(250.0, 200.0), test_sense=(120.0, 100.0)))
    assert first == pytest.approx(second)


def test_column_parameters_refuse_swapped_windows():
    with pytest.raises(BenchError):
        model_bench.column_parameters(column_figures(phase_s=0.4e-9, test_phase_s=0.7e-9))


def test_column_parameters_refuse_a_missing_figure():
    figures = column_figures()
    del figures["ts3"]
    with pytest.raises(BenchError):
        model_bench.column_parameters(figures)


def test_column_parameters_refuse_garbled_figures():
    figures = column_figures()
    figures["c_q"] = [11.5e-9]
    with pytest.raises(BenchError):
        model_bench.column_parameters(figures)
    figures = column_figures()
    figures["ts1"] = [11.5e-9, 11.6e-9]
    with pytest.raises(BenchError):
        model_bench.column_parameters(figures)
    with pytest.raises(BenchError):
        model_bench.column_parameters(column_figures(test_sense=(300.0, 280.0)))
    # a split line that starts before the wordline
    with pytest.raises(BenchError):
        model_bench.column_parameters(column_figures(sense=(200.0, 200.0), test_sense=(150.0, 150.0)))


def test_offset_parameters_known_sigma():
    samples = [-2.0, 0.0, 2.0, 4.0, -2.0, 0.0, 2.0, 4.0]
    parameters = model_bench.offset_parameters(samples)
    assert parameters["offset_mean_mv"] == pytest.approx(1.0)
    assert parameters["offset_sample_sigma_mv"] == pytest.approx(math.sqrt(40.0 / 7))
    # 95% upper bound: spread over the chi-square point, 40 / 2.167
    assert parameters["offset_sigma_mv"] == pytest.approx(math.sqrt(40.0 / 2.167))


def test_offset_parameters_refuse_a_short_count():
    with pytest.raises(BenchError):
        model_bench.offset_parameters([1.0, 2.0])
    with pytest.raises(BenchError):
        model_bench.offset_parameters([1.0] * 8)


def test_figures_parse_and_refuse_nothing():
    values = model_bench.figures("ts1 = 1.5e-08\nsplit_mv = 3.0\nsplit_mv = 4.0\nnoise\n", "deck")
    assert values == {"ts1": [1.5e-08], "split_mv": [3.0, 4.0]}
    with pytest.raises(BenchError):
        model_bench.figures("no figures here\n", "deck")


def waveform(q_delays, vdd=1.8, step=10e-12, cycles=3):
    """Rows of wrdata pairs: a 50 MHz clk from 20 ns and q0 toggling q_delays after each rise."""
    rows = []
    end = 20e-9 + cycles * 20e-9
    count = int(end / step)
    for index in range(count + 1):
        time = index * step
        since = time - 20e-9
        clk = vdd if since >= 0 and (since % 20e-9) < 10e-9 else 0.0
        level = 0
        for cycle, delay in enumerate(q_delays):
            if delay is not None and time >= 20e-9 + cycle * 20e-9 + delay:
                level ^= 1
        q0 = vdd * level
        row = [time, clk, time, 0.0, time, 0.0, time, 0.0, time, q0, time, vdd]
        rows.append(row)
    return rows


def test_transistor_accesses_known_delays():
    accesses = model_bench.transistor_accesses(waveform([2.0e-9, None, 3.0e-9]), 3)
    assert set(accesses) == {0, 2}
    assert accesses[0] == pytest.approx(2.0, abs=0.02)
    assert accesses[2] == pytest.approx(3.0, abs=0.02)


def test_transistor_accesses_count_rises_only():
    # a q edge right after the clock's fall belongs to the cycle that rose 10 ns before
    accesses = model_bench.transistor_accesses(waveform([11.0e-9]), 1)
    assert accesses[0] == pytest.approx(11.0, abs=0.02)


def test_transistor_accesses_refuse_missing_rises():
    with pytest.raises(BenchError):
        model_bench.transistor_accesses(waveform([2e-9]), 5)


def test_read_dat_refuses_garbled(tmp_path):
    path = tmp_path / "model_read.dat"
    path.write_text("0 0 0\n1 x 0\n")
    with pytest.raises(BenchError):
        model_bench.read_dat(path)
    path.write_text("0 0 0\n1 0\n")
    with pytest.raises(BenchError):
        model_bench.read_dat(path)
    with pytest.raises(BenchError):
        model_bench.read_dat(tmp_path / "missing.dat")


def test_model_accesses_parse_and_refuse_unknown():
    accesses = model_bench.model_accesses("edge 1 2.5000 1111\nedge 2 2.6000 0000\n")
    assert accesses == {1: 2.5, 2: 2.6}
    with pytest.raises(model_bench.UnresolvedRead):
        model_bench.model_accesses("edge 1 2.5000 1x11\n")
    with pytest.raises(BenchError):
        model_bench.model_accesses("edge 1 2.5\n")


def test_access_error_takes_the_worst_in_either_order():
    transistor = {1: 2.0, 2: 4.0}
    assert model_bench.access_error_pct({1: 2.2, 2: 4.0}, transistor, [1, 2]) == pytest.approx(10.0)
    assert model_bench.access_error_pct({1: 2.0, 2: 3.6}, transistor, [1, 2]) == pytest.approx(10.0)
    assert model_bench.access_error_pct({1: 2.1, 2: 3.6}, transistor, [1, 2]) == pytest.approx(10.0)


def test_access_error_refuses_a_missing_read():
    with pytest.raises(BenchError):
        model_bench.access_error_pct({1: 2.0}, {1: 2.0, 2: 3.0}, [1, 2])


def test_mismatch_header_switches_and_seeds():
    header = ".param MC_MM_SWITCH=0\n.option seed=1 trtol=1\n"
    text = model_bench.mismatch_header(header, 4)
    assert ".param MC_MM_SWITCH=1" in text
    assert ".option seed=4 trtol=1" in text
    with pytest.raises(BenchError):
        model_bench.mismatch_header(".option seed=1\n", 2)


def test_expected_changes_skip_the_settling_read():
    changing = model_bench.expected_changes()
    assert 0 not in changing
    assert changing == [1, 2, 3, 4]


def test_flat_probes_of_the_drawn_slice_only():
    text = "xs bl0 blb0 q vdd vss sense_slice\n+ extra\nxother a b inv\n.ic v(xs.xout.qi)=0\nsave xs.dl xother.x1.n\n"
    instances = model_bench.extracted_instances(text, {"sense_slice"})
    assert instances == set()
    text = "xs bl0 blb0\n+ q vdd vss sense_slice\nxother a b inv\n.ic v(xs.xout.qi)=0\nsave xs.dl xother.x1.n\n"
    instances = model_bench.extracted_instances(text, {"sense_slice"})
    assert instances == {"xs"}
    flat = model_bench.flat_probes(text, instances)
    assert "v(xs.xout_qi)=0" in flat
    assert "save xs.dl xother.x1.n" in flat


def test_flat_cells_tell_the_extraction_from_the_schematic():
    schematic = (".subckt sense_slice dl q vdd vss\nxout dl q vdd vss out_latch\n.ends\n"
                 ".subckt out_latch st q vdd vss\nXMNQ q st vss vss sky130_fd_pr__nfet_01v8 L=0.15\n.ends\n")
    extracted = (".subckt sense_slice dl q vdd vss\nX1 q xout_qi_n vss vss sky130_fd_pr__nfet_01v8\n"
                 "+ ad=0.24 w=0.84\n.ends\n")
    assert model_bench.flat_cells(schematic, {"sense_slice"}) == set()
    assert model_bench.flat_cells(extracted, {"sense_slice"}) == {"sense_slice"}


def test_front_parameters_take_the_dummy_wordline():
    assert model_bench.front_parameters({"clk_to_dwl_ps": [990.0], "clk_to_wl_ps": [900.0]}) == {
        "dummy_wordline_ns": pytest.approx(0.99)}
    with pytest.raises(BenchError):
        model_bench.front_parameters({"clk_to_dwl_ps": [-5.0]})
    with pytest.raises(BenchError):
        model_bench.front_parameters({"clk_to_wl_ps": [900.0]})


# the model's split, margin and read yield, from its own yield bench
MARGIN_PARAMETERS = {"slew_mv_per_ns": 200.0, "phase_s_ns": 1.0, "test_phase_s_ns": 0.75,
                     "split_delay_ns": 0.5, "offset_mean_mv": -2.0, "offset_sigma_mv": 40.0,
                     "vdsat_mv": 200.0, "gap_ns": 0.5, "tdn_ns": 0.25}


def phi(x):
    return 0.5 * (1.0 + math.erf(x / math.sqrt(2.0)))


def test_run_margins_known_answer(tmp_path):
    table = tmp_path / "parameters.txt"
    model_bench.write_parameters(table, MARGIN_PARAMETERS)
    margins = model_bench.run_margins(tmp_path, table)
    # splits 200 mV/ns over 0.5 and 0.25 ns; e = 100 exp(-2) mV, taken with abs(mu) off each
    resolvable = 100.0 * math.exp(-2.0)
    assert margins["normal_split_mv"] == pytest.approx(100.0, rel=1e-4)
    assert margins["test_split_mv"] == pytest.approx(50.0, rel=1e-4)
    assert margins["normal_margin_sigma"] == pytest.approx((98.0 - resolvable) / 40.0, rel=1e-4)
    assert margins["test_margin_sigma"] == pytest.approx((48.0 - resolvable) / 40.0, rel=1e-4)
    assert margins["normal_read_yield"] == pytest.approx(phi((98.0 - resolvable) / 40.0), abs=1e-6)
    assert margins["test_read_yield"] == pytest.approx(phi((48.0 - resolvable) / 40.0), abs=1e-6)
    # the mean's sign does not matter
    flipped = tmp_path / "flipped.txt"
    model_bench.write_parameters(flipped, dict(MARGIN_PARAMETERS, offset_mean_mv=2.0))
    assert model_bench.run_margins(tmp_path, flipped) == pytest.approx(margins)


def test_run_margins_refuse_an_unknown_parameter(tmp_path):
    table = tmp_path / "parameters.txt"
    model_bench.write_parameters(table, dict(MARGIN_PARAMETERS, split_ns=1.0))
    with pytest.raises(BenchError):
        model_bench.run_margins(tmp_path, table)


def test_model_margins_refuse_missing_and_garbled_lines():
    lines = [f"{mode} {name} 1.5" for mode in model_bench.MODES for name in model_bench.MARGINS]
    assert model_bench.model_margins("\n".join(lines))["test_margin_sigma"] == pytest.approx(1.5)
    with pytest.raises(BenchError):
        model_bench.model_margins("\n".join(lines[:-1]))
    with pytest.raises(BenchError):
        model_bench.model_margins("\n".join(lines + ["normal split_mv 2.0"]))
    with pytest.raises(BenchError):
        model_bench.model_margins("\n".join(lines[1:] + ["normal split_mv abc"]))
    with pytest.raises(BenchError):
        model_bench.model_margins("\n".join(lines[1:] + ["normal split_mv nan"]))
    with pytest.raises(BenchError):
        model_bench.model_margins("\n".join(lines + ["test slew_mv 2.0"]))
