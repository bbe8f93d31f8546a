import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import model_bench  # noqa: E402
import model_deck  # noqa: E402
import pattern_post  # noqa: E402

VDD = 1.2
STEP = 1e-12


# SYNTHETIC SLICE
# Ramps of 20 ps at known times. Each read of the slice table gets its own
# segments, so a swapped edge or a doubled segment moves a figure by a known
# amount.

def pulse_wave(time, pulses):
    wave = np.zeros_like(time)
    for rise, fall in pulses:
        up = (time - (rise - 10e-12)) / 20e-12
        down = 1 - (time - (fall - 10e-12)) / 20e-12
        wave = np.maximum(wave, VDD * np.clip(np.minimum(up, down), 0, 1))
    return wave


SEGMENTS = {
    # port, cycle: clock to wordline, window, isolation to SAE, SAE to DOUT (ps), DOUT rising, dV (mV)
    ("a", 1): (900, 330, 250, 230, True, 280),
    ("b", 1): (910, 320, 260, 240, True, 240),
    ("a", 2): (960, 300, 254, 350, False, 260),
    ("a", 3): (958, 318, 252, 226, True, 306),
    ("b", 3): (957, 306, 253, 340, False, 294),
    ("b", 4): (959, 283, 255, 236, True, 254),
}


def slice_waves(segments=SEGMENTS):
    table = pattern_post.read_table(str(ROOT / "benches" / "model_slice_table.txt"))
    time = np.arange(0, 160e-9, STEP)
    waves = {"time": time, "vdd": np.full_like(time, VDD)}
    for p in "ab":
        clock, rows, isolation, sae, dout, sa_t, sa_c = [], {0: [], 1: []}, [], [], [], [], []
        for k in range(len(table)):
            edge = (70 + 20 * k) * 1e-9
            clock.append((edge, edge + 10e-9))
            key = (p, k + 1)
            if key not in segments:
                continue
            c2w, window, i2s, s2d, rising, dv = segments[key]
            ops = table[k][0]
            row = ops["ab".index(p)][1] >> 1
            wl = edge + c2w * 1e-12
            iso = wl + window * 1e-12
            s = iso + i2s * 1e-12
            rows[row].append((wl, s + 0.5e-9))
            isolation.append((iso, s + 1.0e-9))
            sae.append((s, s + 1.5e-9))
            dout.append((s + s2d * 1e-12, rising))
            sa_t.append((wl, iso, dv * 1e-3))
        waves[f"{p}_clk"] = pulse_wave(time, clock)
        waves[f"{p}_wl0"] = pulse_wave(time, rows[0])
        waves[f"{p}_wl1"] = pulse_wave(time, rows[1])
        waves[f"{p}_rwl"] = np.zeros_like(time)
        waves[f"{p}_read_b0"] = pulse_wave(time, isolation)
        waves[f"{p}_sae"] = pulse_wave(time, sae)
        level = VDD if not dout[0][1] else 0.0
        wave = np.full_like(time, level)
        for at, rising in dout:
            target = VDD if rising else 0.0
            fraction = np.clip((time - (at - 10e-12)) / 20e-12, 0, 1)
            window_mask = time >= at - 10e-12
            wave[window_mask] = (level + (target - level) * fraction)[window_mask]
            level = target
        waves[f"{p}_dout0"] = wave
        # The true node falls linearly from the wordline to the isolation
        true = np.full_like(time, VDD)
        for wl, iso, dv in sa_t:
            inside = (time >= wl) & (time <= iso + 1e-9)
            true[inside] = VDD - dv * np.clip((time[inside] - wl) / (iso - wl), 0, 1)
        waves[f"{p}_sa_t0"] = true
        waves[f"{p}_sa_c0"] = np.full_like(time, VDD)
    return table, waves


def test_slice_segments_known_edges():
    table, waves = slice_waves()
    reads = model_bench.slice_segments(table, waves)
    assert len(reads) == len(SEGMENTS)
    for read in reads:
        c2w, window, i2s, s2d, rising, dv = SEGMENTS[(read["port"], read["cycle"])]
        assert read["clock_to_wordline"] == pytest.approx(c2w * 1e-12, abs=2e-12)
        assert read["window"] == pytest.approx(window * 1e-12, abs=2e-12)
        assert read["isolation_to_sae"] == pytest.approx(i2s * 1e-12, abs=2e-12)
        assert read["sae_to_dout"] == pytest.approx(s2d * 1e-12, abs=2e-12)
        assert read["dout_rising"] is rising
        assert read["dv"] == pytest.approx(dv * 1e-3, rel=0.01)
    kinds = {(r["port"], r["cycle"]): (r["both"], r["same_row"]) for r in reads}
    assert kinds[("a", 1)] == (True, True)
    assert kinds[("a", 2)] == (False, False)
    assert kinds[("a", 3)] == (True, False)
    assert kinds[("b", 4)] == (False, False)


def test_model_parameters_from_known_reads():
    table, waves = slice_waves()
    parameters = model_bench.model_parameters(model_bench.slice_segments(table, waves))
    # Port A: alone in cycle 2, beside B in cycle 3, same row in cycle 1
    assert parameters["A_CLOCK_TO_WORDLINE_NS"] == pytest.approx((0.960 + 0.958) / 2, abs=2e-3)
    assert parameters["A_WINDOW_NS"] == pytest.approx(0.300, abs=2e-3)
    assert parameters["A_SHARED_WINDOW_NS"] == pytest.approx(0.318, abs=2e-3)
    assert parameters["A_SAE_TO_DOUT_RISE_NS"] == pytest.approx(0.226, abs=2e-3)
    assert parameters["A_SAE_TO_DOUT_FALL_NS"] == pytest.approx(0.350, abs=2e-3)
    assert parameters["A_SLOPE_MV_PER_NS"] == pytest.approx(260 / 0.300, rel=0.02)
    assert parameters["A_SHARED_SLOPE_MV_PER_NS"] == pytest.approx(280 / 0.330, rel=0.02)
    # Port B: beside A in cycle 3 (falling DOUT), alone in cycle 4 (rising)
    assert parameters["B_WINDOW_NS"] == pytest.approx(0.283, abs=2e-3)
    assert parameters["B_SHARED_WINDOW_NS"] == pytest.approx(0.306, abs=2e-3)
    assert parameters["B_SAE_TO_DOUT_RISE_NS"] == pytest.approx(0.236, abs=2e-3)
    assert parameters["B_SAE_TO_DOUT_FALL_NS"] == pytest.approx(0.340, abs=2e-3)


def test_slice_without_a_read_alone_fails():
    table, waves = slice_waves()
    reads = [r for r in model_bench.slice_segments(table, waves) if (r["port"], r["cycle"]) != ("a", 2)]
    with pytest.raises(model_bench.BenchError, match="port A"):
        model_bench.model_parameters(reads)


def test_slice_missing_isolation_edge_fails():
    table, waves = slice_waves()
    waves["a_read_b0"] = np.zeros_like(waves["time"])
    with pytest.raises(pattern_post.InputError, match="a_read_b0"):
        model_bench.slice_segments(table, waves)


def test_slice_waves_missing_node_fail(tmp_path):
    path = tmp_path / "waves.txt"
    names = ["time"] + [n for n in model_bench.SLICE_NODES if n != "b_sae"]
    rows = "\n".join(" ".join(f"{k * 1e-10 + i:.3e}" for i in range(len(names))) for k in range(20))
    path.write_text(" ".join(names) + "\n" + rows + "\n")
    with pytest.raises(pattern_post.InputError, match="b_sae"):
        pattern_post.read_waves(str(path), model_bench.SLICE_NODES)


# ACCESS ERROR

def test_access_error_known_and_both_orders():
    model = {"a": 2.2, "b": 1.9}
    transistor = {"a": 2.0, "b": 2.0}
    assert model_bench.access_error_pct(model, transistor) == pytest.approx(10.0)
    swapped = {"a": 1.9, "b": 2.2}
    assert model_bench.access_error_pct(swapped, transistor) == pytest.approx(10.0)
    # The error is relative to the transistors, not the model
    assert model_bench.access_error_pct({"a": 2.0, "b": 2.0}, {"a": 2.5, "b": 2.0}) == pytest.approx(20.0)


def test_access_error_without_transistor_read_fails():
    with pytest.raises(model_bench.BenchError, match="port B"):
        model_bench.access_error_pct({"a": 2.0, "b": 2.0}, {"a": 2.0, "b": None})


# FIGURE LINES

def test_read_figures_garbled_and_missing():
    assert model_bench.read_figures("z = 4.5\nx = 1\n", ("z",), "t") == {"z": 4.5}
    with pytest.raises(model_bench.BenchError, match="not a number"):
        model_bench.read_figures("z = 4.5.1\n", ("z",), "t")
    with pytest.raises(model_bench.BenchError, match="missing p_fail"):
        model_bench.read_figures("z = 4.5\n", ("z", "p_fail"), "t")


def test_spread_parameters_take_the_zscore_moments():
    figures = {name: 1.0 for name in model_bench.SPREAD_FIGURES}
    figures.update({"r_mean_a": 200.0, "r_sigma_a": 20.0, "t_mean_ns_a": 0.5, "t_sigma_ns_a": 0.025,
                    "vos_mean_mv_a": -3.0, "vos_sigma_mv_a": 4.0})
    parameters = model_bench.spread_parameters(figures)
    assert parameters["A_MARGIN_SLOPE_MV_PER_NS"] == 200.0
    assert parameters["A_MARGIN_WINDOW_NS"] == 0.5
    assert parameters["A_SLOPE_SPREAD"] == pytest.approx(0.10)
    assert parameters["A_WINDOW_SPREAD"] == pytest.approx(0.05)
    assert parameters["A_OFFSET_MEAN_MV"] == -3.0
    assert parameters["A_OFFSET_SIGMA_MV"] == 4.0
    assert parameters["B_MARGIN_SLOPE_MV_PER_NS"] == 1.0
    figures["t_mean_ns_b"] = 0.0
    with pytest.raises(model_bench.BenchError, match="port B"):
        model_bench.spread_parameters(figures)


def test_spread_parameters_missing_or_negative_fail():
    figures = {name: 1.0 for name in model_bench.SPREAD_FIGURES}
    del figures["vos_sigma_mv_b"]
    with pytest.raises(model_bench.BenchError, match="missing vos_sigma_mv_b"):
        model_bench.spread_parameters(figures)
    figures = {name: 1.0 for name in model_bench.SPREAD_FIGURES}
    figures["r_sigma_a"] = -1.0
    with pytest.raises(model_bench.BenchError, match="port A has a negative sigma"):
        model_bench.spread_parameters(figures)


# DECKS

def test_corner_deck_takes_the_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss_cold\n.lib /kit/cornerMOSlv.lib mos_ss\n.lib /kit/cornerMOShv.lib mos_ss\n"
                      ".option seed=1\n.temp -40\n.param vdd=0.9\n")
    deck = ("title\n.lib cornerMOSlv.lib mos_tt\n.include ../circuit/sq_array.sp\n"
            ".include ../circuit/sq_cell8t.sp\n.param vdd=1.2\n.temp 27\n.end\n")
    nominal = model_bench.corner_deck(deck, header, netlist="/x/cells.spice").splitlines()
    assert nominal[0] == "title"
    assert ".lib /kit/cornerMOSlv.lib mos_ss" in nominal
    assert ".lib cornerMOSlv.lib mos_tt" not in nominal
    assert ".param vdd=1.2" not in nominal and ".temp 27" not in nominal
    assert ".include /x/cells.spice" in nominal
    assert f".include {ROOT}/circuit/sq_cell8t.sp" in nominal
    assert f".include {ROOT}/circuit/sq_array.sp" not in nominal


def test_bench_without_signoff_environment_fails():
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "model_bench.py")],
                            capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"}, timeout=60)
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr


# MODEL

def model_figures(tmp_path, table, **parameters):
    assert shutil.which("iverilog"), "iverilog is not on PATH"
    return model_bench.run_model(tmp_path, parameters, table)


BASE = {"A_CLOCK_TO_WORDLINE_NS": 3.0, "A_WINDOW_NS": 1.0, "A_SHARED_WINDOW_NS": 1.5,
        "A_ISOLATION_TO_SAE_NS": 0.8, "A_SAE_TO_DOUT_RISE_NS": 0.7, "A_SAE_TO_DOUT_FALL_NS": 1.0,
        "B_CLOCK_TO_WORDLINE_NS": 2.0, "B_WINDOW_NS": 0.5, "B_SHARED_WINDOW_NS": 0.6,
        "B_ISOLATION_TO_SAE_NS": 0.3, "B_SAE_TO_DOUT_RISE_NS": 0.2, "B_SAE_TO_DOUT_FALL_NS": 0.4}


def test_model_access_is_the_sum_of_its_segments(tmp_path):
    figures = model_figures(tmp_path, ROOT / "benches" / "model_read_table.txt", **BASE)
    # Port A: cycle 3 alone with a falling DOUT, cycle 4 beside B with a rising one
    alone_a = 3.0 + 1.0 + 0.8 + 1.0
    shared_a = 3.0 + 1.5 + 0.8 + 0.7
    assert figures["model_access_a_ns"] == pytest.approx(max(alone_a, shared_a), abs=1e-3)
    # Port B: cycle 4 beside A falling, cycle 5 alone rising
    assert figures["model_access_b_ns"] == pytest.approx(max(2.0 + 0.6 + 0.3 + 0.4, 2.0 + 0.5 + 0.3 + 0.2),
                                                         abs=1e-3)


def test_model_shared_window_is_taken_beside_the_other_port(tmp_path):
    wide = dict(BASE, A_SHARED_WINDOW_NS=4.0)
    figures = model_figures(tmp_path, ROOT / "benches" / "model_read_table.txt", **wide)
    assert figures["model_access_a_ns"] == pytest.approx(3.0 + 4.0 + 0.8 + 0.7, abs=1e-3)


def test_model_z_p_fail_and_yield(tmp_path):
    # The slice's shared slope and window time the access and do not enter z
    spread = {"A_MARGIN_SLOPE_MV_PER_NS": 200.0, "A_MARGIN_WINDOW_NS": 1.0, "A_SLOPE_SPREAD": 0.1,
              "A_WINDOW_SPREAD": 0.05, "A_OFFSET_MEAN_MV": -10.0, "A_OFFSET_SIGMA_MV": 15.0,
              "B_MARGIN_SLOPE_MV_PER_NS": 300.0, "B_MARGIN_WINDOW_NS": 1.0, "B_SLOPE_SPREAD": 0.05,
              "B_WINDOW_SPREAD": 0.05, "B_OFFSET_MEAN_MV": 0.0, "B_OFFSET_SIGMA_MV": 5.0,
              "A_SHARED_SLOPE_MV_PER_NS": 5000.0, "B_SHARED_SLOPE_MV_PER_NS": 5000.0}
    figures = model_figures(tmp_path, ROOT / "benches" / "model_read_table.txt", **spread)
    sigma_dv = math.sqrt(200.0 ** 2 * 0.05 ** 2 + 1.0 ** 2 * 20.0 ** 2 + 20.0 ** 2 * 0.05 ** 2)
    z_a = (200.0 - 10.0) / math.sqrt(sigma_dv ** 2 + 15.0 ** 2)
    assert figures["z"] == pytest.approx(z_a, rel=1e-5)
    p = 0.5 * math.erfc(z_a / math.sqrt(2))
    assert figures["p_fail"] == pytest.approx(p, rel=1e-4)
    assert figures["yield"] == pytest.approx((1 - p) ** 256, rel=1e-9)
    # The same ports swapped give the same worst
    swapped = {("B" + name[1:] if name[0] == "A" else "A" + name[1:]): value for name, value in spread.items()}
    figures = model_figures(tmp_path, ROOT / "benches" / "model_read_table.txt", **swapped)
    assert figures["z"] == pytest.approx(z_a, rel=1e-5)


def test_model_read_beside_a_write_of_the_address_is_unknown(tmp_path):
    table = tmp_path / "table.txt"
    table.write_text("squent-pattern 1\nperiod_ns 20.0\ncycles 4\n1 W0=00 W2=FF -\n2 R2 R0 -\n"
                     "3 R0 W0=5A -\n4 - - -\n")
    result = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "m.vvp"), "-s", "model_tb",
                             str(ROOT / "model" / "sq_stats_pkg.sv"), str(ROOT / "model" / "sq_dpram32x8.sv"),
                             str(ROOT / "benches" / "model_tb.sv")], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    result = subprocess.run(["vvp", "-n", str(tmp_path / "m.vvp"), f"+table={table}"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "port A read X" in result.stdout


def test_model_bench_garbled_table_fails(tmp_path):
    table = tmp_path / "table.txt"
    table.write_text("squent-pattern 1\nperiod_ns 20.0\ncycles 2\n1 R0 R0 -\n")
    with pytest.raises(model_bench.BenchError, match="cycle 2 is missing"):
        model_bench.run_model(tmp_path, {}, table)


# POWER-UP OF THE MODEL'S DECKS


def test_read_deck_powers_up_as_the_pattern_without_probes():
    deck = model_deck.read_deck()
    assert "threshold" not in deck
    assert not any(f"xctrl.q{b})" in deck for b in range(8))
    for p in "ab":
        assert f"v(xdut.xport_{p}.xctrl.xbusy.net2)=50m" in deck
        assert f"v(xdut.xport_{p}.xctrl.xready.net2)=50m" in deck
        assert f"v({p}_dout1)=50m" in deck
    supply = next(line for line in deck.splitlines() if line.startswith("vmacro "))
    assert supply.endswith(f"{model_deck.pattern.SETTLE_NS:.1f}n {{vdd}}")
    assert model_deck.FIRST_EDGE_NS > model_deck.pattern.SETTLE_NS


def test_slice_deck_takes_the_register_seeds_on_its_own_instances():
    deck = model_deck.slice_deck()
    assert "xdut." not in deck
    # The slice reads the cells' power-up data, so busy and its dummy take
    # 300 mV there and the other registers keep the pattern's 50 mV.
    for p in "ab":
        assert f"v(x{p}_ctrl.xbusy.net2)=300m" in deck
        assert f"v(x{p}_ctrl.xready.net2)=300m" in deck
        assert f"v(x{p}_ctrl.xreg_a1.net5)=50m" in deck
        assert f"v(x{p}_ctrl.xbusy.net2)=50m" not in deck


def test_threshold_probes_are_taken_out_with_their_saves():
    deck = ("* SEEDS\n.ic v(a)=50m\n\n* THRESHOLD PROBES\n* two probes\nxthreshold_pass p p vdd vdd pmos\n"
            "ithreshold_pass p 0 100n\n\n.tran 1n 10n\nsave v(a) v(threshold_pass) v(threshold_tail) v(b)\n")
    assert model_deck.without_threshold_probes(deck) == \
        "* SEEDS\n.ic v(a)=50m\n\n.tran 1n 10n\nsave v(a) v(b)\n"


def test_deck_without_or_with_stray_threshold_probes_fails():
    with pytest.raises(ValueError, match="0 threshold probe sections"):
        model_deck.without_threshold_probes(".tran 1n 10n\nsave v(a)\n")
    with pytest.raises(ValueError, match="outside its section"):
        model_deck.without_threshold_probes("\n* THRESHOLD PROBES\nx1 a b c\n\nmeas tran t when v(threshold_gate)=1\n")


def test_register_seeds_outside_the_port_control_fail(monkeypatch):
    monkeypatch.setattr(model_deck.pattern, "register_seeds",
                        lambda: [".ic v(xdut.xport_a.xctrl.xbusy.net2)=50m v(xdut.xport_b.xctrl.xbusy.net2)=50m",
                                 ".ic v(xdut.xarray.x1)=50m"])
    with pytest.raises(ValueError, match="outside the port control"):
        model_deck.slice_register_seeds()
    monkeypatch.setattr(model_deck.pattern, "register_seeds", lambda: [".ic v(xdut.xport_a.xctrl.x)=50m"])
    with pytest.raises(ValueError, match="name no xdut.xport_b.xctrl."):
        model_deck.slice_register_seeds()
