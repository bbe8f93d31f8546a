import math
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PACKAGE = ROOT / "model" / "sq_stats_pkg.sv"
POST = ROOT / "benches" / "zscore_post.sh"

RELATIVE = 1e-6


# HELPERS

# pytest.approx also passes anything within 1e-12 absolute, which would
# hide every error in the tail values tested here.
def near(expected, rel=RELATIVE):
    return pytest.approx(expected, rel=rel, abs=0.0)


def figures(text):
    values = {}
    for line in text.splitlines():
        name, equals, number = line.partition(" = ")
        if equals:
            values[name.strip()] = float(number)
    return values


def run_post(*arguments, environment=None):
    assert shutil.which("iverilog"), "iverilog is not on PATH"
    return subprocess.run([str(POST), *map(str, arguments)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def post_figures(case):
    result = run_post(case)
    assert result.returncode == 0, result.stdout + result.stderr
    return figures(result.stdout)


def package_figures(tmp_path, body):
    assert shutil.which("iverilog"), "iverilog is not on PATH"
    top = tmp_path / "stats_probe.sv"
    top.write_text("module stats_probe;\n  import sq_stats_pkg::*;\n  initial begin\n"
                   + body + "  end\nendmodule\n")
    image = tmp_path / "stats_probe.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(PACKAGE), str(top)],
                   check=True, timeout=120)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                            check=True, timeout=120)
    return figures(result.stdout)


# PACKAGE

def test_erfc_known_values(tmp_path):
    values = package_figures(tmp_path, """
    $display("erfc_1 = %.17g", erfc(1.0));
    $display("erfc_half = %.17g", erfc(0.5));
    $display("erfc_4 = %.17g", erfc(4.0));
    $display("erfc_7 = %.17g", erfc(7.0));
    $display("erfc_minus_1 = %.17g", erfc(-1.0));
    $display("erfc_0 = %.17g", erfc(0.0));
""")
    assert values["erfc_1"] == near(0.157299207050285, rel=RELATIVE)
    assert values["erfc_half"] == near(0.479500122186953, rel=RELATIVE)
    assert values["erfc_4"] == near(1.541725790028e-8, rel=RELATIVE)
    assert values["erfc_7"] == near(4.183825607779414e-23, rel=RELATIVE)
    assert values["erfc_minus_1"] == near(2.0 - 0.157299207050285, rel=RELATIVE)
    assert values["erfc_0"] == near(1.0, rel=RELATIVE)


# The series and the continued fraction are each weakest next to the
# crossover at 2, and the fraction again at the far end of the range.
def test_erfc_at_crossover_and_range_end(tmp_path):
    values = package_figures(tmp_path, """
    $display("erfc_below = %.17g", erfc(1.99));
    $display("erfc_above = %.17g", erfc(2.01));
    $display("erfc_8 = %.17g", erfc(8.0));
""")
    assert values["erfc_below"] == near(0.004888586800383003, rel=1e-7)
    assert values["erfc_above"] == near(0.004475150644751763, rel=1e-7)
    assert values["erfc_8"] == near(1.1224297172982928e-29, rel=1e-7)


def test_p_fail_and_yield_at_z_5(tmp_path):
    values = package_figures(tmp_path, """
    $display("p_fail_5 = %.17g", p_fail(5.0));
    $display("yield_5 = %.17g", array_yield(p_fail(5.0), ARRAY_BITS));
    $display("p_fail_0 = %.17g", p_fail(0.0));
    $display("p_fail_minus_2 = %.17g", p_fail(-2.0));
""")
    p = 2.866515718791939e-7
    assert values["p_fail_5"] == near(p, rel=RELATIVE)
    assert values["yield_5"] == near((1.0 - p) ** 256, rel=1e-12)
    assert 1.0 - values["yield_5"] == near(256 * p, rel=1e-4)
    assert values["p_fail_0"] == near(0.5, rel=RELATIVE)
    assert values["p_fail_minus_2"] == near(1.0 - 0.02275013194817921, rel=RELATIVE)


# The tolerance on 1 - yield is 2e-9, so a plain ln(1 - p), which is off by
# 3e-8 here, fails this test.
def test_yield_near_p_fail_1e_minus_9(tmp_path):
    values = package_figures(tmp_path, """
    $display("yield_1n = %.17g", array_yield(1.0e-9, 256));
    $display("yield_none = %.17g", array_yield(0.0, 256));
    $display("yield_all = %.17g", array_yield(1.0, 256));
""")
    loss = -math.expm1(256 * math.log1p(-1.0e-9))
    assert 1.0 - values["yield_1n"] == near(loss, rel=2e-9)
    assert values["yield_none"] == 1.0
    assert values["yield_all"] == 0.0


def test_dv_moments(tmp_path):
    values = package_figures(tmp_path, """
    $display("mean = %.17g", dv_mean(2.0e9, 50.0e-12));
    $display("variance = %.17g", dv_variance(2.0e9, 3.0e8, 50.0e-12, 4.0e-12));
    $display("z = %.17g", zscore(0.1, 0.01, -0.02, 0.0075));
""")
    assert values["mean"] == near(0.1, rel=RELATIVE)
    # 4e18 * 16e-24 + 2.5e-21 * 9e16 + 9e16 * 16e-24
    assert values["variance"] == near(6.4e-5 + 2.25e-4 + 1.44e-6, rel=RELATIVE)
    # (0.1 - 0.02) / sqrt(1e-4 + 5.625e-5), with the offset taken as its magnitude
    assert values["z"] == near(0.08 / 0.0125, rel=RELATIVE)


# POST PROGRAM

# Moments of tests/cases/zscore_hand.txt, worked from its four records with
# C_bl 20 fF on port A and 40 fF on port B. The windows are written with the
# lag of their port, 20 ps on A and 30 ps on B, and listed here without it.
# Deviations are taken from the listed means. The read column gave 80 mV on
# A and 200 mV on B.
LAG_A = 20e-12
LAG_B = 30e-12
COLUMN_DV_A = 80e-3
COLUMN_DV_B = 200e-3


def hand_port_a():
    mu_r = 1.0e9                                        # 20, 24, 16, 20 uA
    var_r = (0.2e9 ** 2 + 0.2e9 ** 2) / 3
    mu_t = 100e-12                                      # 120, 120, 130, 110 ps
    var_t = (10e-12 ** 2 + 10e-12 ** 2) / 3
    mu_vos = 10e-3                                      # 10, 14, 6, 10 mV
    var_vos = (4e-3 ** 2 + 4e-3 ** 2) / 3
    return mu_r, var_r, mu_t, var_t, mu_vos, var_vos


def hand_port_b():
    mu_r = 1.5e9                                        # 60, 66, 54, 60 uA
    var_r = (0.15e9 ** 2 + 0.15e9 ** 2) / 3
    mu_t = 120e-12                                      # 150, 156, 144, 150 ps
    var_t = (6e-12 ** 2 + 6e-12 ** 2) / 3
    mu_vos = -5e-3                                      # -5, -11, 1, -5 mV
    var_vos = (6e-3 ** 2 + 6e-3 ** 2) / 3
    return mu_r, var_r, mu_t, var_t, mu_vos, var_vos


def hand_z(mu_r, var_r, mu_t, var_t, mu_vos, var_vos, signed_offset=False):
    mu_dv = mu_r * mu_t
    var_dv = mu_r ** 2 * var_t + mu_t ** 2 * var_r + var_r * var_t
    offset = mu_vos if signed_offset else abs(mu_vos)
    return (mu_dv - offset) / math.sqrt(var_dv + var_vos)


# The hand file is only useful if each slip below moves z well past the
# tolerance of the comparison.
def assert_tolerance_catches_wrong_forms():
    mu_r, var_r, mu_t, var_t, mu_vos, var_vos = hand_port_a()
    z_a = hand_z(mu_r, var_r, mu_t, var_t, mu_vos, var_vos)
    z_b = hand_z(*hand_port_b())
    mu_b_r, var_b_r, mu_b_t, var_b_t, mu_b_vos, var_b_vos = hand_port_b()
    wrong = {
        "sigma doubled": (hand_z(mu_r, 4 * var_r, mu_t, 4 * var_t, mu_vos, 4 * var_vos), z_a),
        "population variance": (hand_z(mu_r, var_r * 3 / 4, mu_t, var_t * 3 / 4,
                                       mu_vos, var_vos * 3 / 4), z_a),
        "variance as sigma": (hand_z(mu_r, var_r ** 2, mu_t, var_t ** 2,
                                     mu_vos, var_vos ** 2), z_a),
        "signed offset": (hand_z(*hand_port_b(), signed_offset=True), z_b),
        "lag ignored": (hand_z(mu_r, var_r, mu_t + LAG_A, var_t, mu_vos, var_vos), z_a),
        "lag added": (hand_z(mu_r, var_r, mu_t + 2 * LAG_A, var_t, mu_vos, var_vos), z_a),
        "port A's C_bl on port B": (hand_z(2 * mu_b_r, 4 * var_b_r, mu_b_t, var_b_t,
                                           mu_b_vos, var_b_vos), z_b),
    }
    for name, (z, right) in wrong.items():
        assert abs(z / right - 1.0) > 100 * RELATIVE, name


def test_hand_file_moments_and_z():
    assert_tolerance_catches_wrong_forms()
    values = post_figures(CASES / "zscore_hand.txt")
    port_a = hand_port_a()
    port_b = hand_port_b()
    z_a = hand_z(*port_a)
    z_b = hand_z(*port_b)

    assert values["z_a"] == near(z_a, rel=RELATIVE)
    assert values["z_b"] == near(z_b, rel=RELATIVE)
    assert values["z"] == near(z_a, rel=RELATIVE)

    mu_r, var_r, mu_t, var_t, mu_vos, var_vos = port_a
    var_dv = mu_r ** 2 * var_t + mu_t ** 2 * var_r + var_r * var_t
    assert values["dv_mean_mv_a"] == near(100.0, rel=RELATIVE)
    assert values["dv_sigma_mv_a"] == near(1e3 * math.sqrt(var_dv), rel=RELATIVE)
    assert values["vos_mean_mv_a"] == near(10.0, rel=RELATIVE)
    assert values["vos_sigma_mv_a"] == near(1e3 * math.sqrt(var_vos), rel=RELATIVE)

    mu_r, var_r, mu_t, var_t, mu_vos, var_vos = port_b
    var_dv = mu_r ** 2 * var_t + mu_t ** 2 * var_r + var_r * var_t
    assert values["dv_mean_mv_b"] == near(180.0, rel=RELATIVE)
    assert values["column_dv_mv_a"] == near(1e3 * COLUMN_DV_A, rel=RELATIVE)
    assert values["column_dv_mv_b"] == near(1e3 * COLUMN_DV_B, rel=RELATIVE)
    assert values["dv_ratio_a"] == near(0.1 / COLUMN_DV_A, rel=RELATIVE)
    assert values["dv_ratio_b"] == near(0.18 / COLUMN_DV_B, rel=RELATIVE)
    assert values["dv_sigma_mv_b"] == near(1e3 * math.sqrt(var_dv), rel=RELATIVE)
    assert values["vos_mean_mv_b"] == near(-5.0, rel=RELATIVE)
    assert values["vos_sigma_mv_b"] == near(1e3 * math.sqrt(var_vos), rel=RELATIVE)

    p = 0.5 * math.erfc(z_a / math.sqrt(2.0))
    assert values["p_fail"] == near(p, rel=RELATIVE)
    assert values["yield_pct"] == near(100.0 * math.exp(256 * math.log1p(-p)),
                                                rel=RELATIVE)


def test_worst_port_in_both_orders():
    original = (CASES / "zscore_hand.txt").read_text().splitlines()
    swapped = (CASES / "zscore_hand_swapped.txt").read_text().splitlines()
    assert original[0] == swapped[0]
    for first in (1, 3, 5):
        assert original[first].split()[1] == swapped[first + 1].split()[1]
        assert original[first + 1].split()[1] == swapped[first].split()[1]
    assert original[7] == swapped[7]
    for line, mirror in zip(original[8:], swapped[8:], strict=True):
        index, ia_a, ia_b, t_a, t_b, vos_a, vos_b = line.split()
        assert mirror.split() == [index, ia_b, ia_a, t_b, t_a, vos_b, vos_a]

    port_a_worse = post_figures(CASES / "zscore_hand.txt")
    port_b_worse = post_figures(CASES / "zscore_hand_swapped.txt")

    assert port_a_worse["z_a"] < port_a_worse["z_b"]
    assert port_b_worse["z_b"] < port_b_worse["z_a"]
    assert port_a_worse["z"] == near(port_a_worse["z_a"], rel=1e-12)
    assert port_b_worse["z"] == near(port_b_worse["z_b"], rel=1e-12)
    assert port_b_worse["z"] == near(port_a_worse["z"], rel=1e-12)
    assert port_b_worse["p_fail"] == near(port_a_worse["p_fail"], rel=1e-12)
    assert port_b_worse["dv_sigma_mv_b"] == near(port_a_worse["dv_sigma_mv_a"],
                                                          rel=1e-12)
    assert port_b_worse["dv_ratio_b"] == near(port_a_worse["dv_ratio_a"], rel=1e-12)
    assert port_b_worse["dv_ratio_a"] == near(port_a_worse["dv_ratio_b"], rel=1e-12)


# GARBLED INPUT

@pytest.mark.parametrize("case, line, message", [
    ("zscore_short.txt", 12, "file ends after 3 of 4 records"),
    ("zscore_nonnumeric.txt", 10, "ia_b '33u' is not a number"),
    ("zscore_missing_field.txt", 11, "record has 6 fields, expected 7"),
    ("zscore_extra_field.txt", 12, "record has 8 fields, expected 7"),
    ("zscore_bad_magic.txt", 1, "expected 'squent-zscore-mc 3'"),
    ("zscore_bad_version.txt", 1, "expected 'squent-zscore-mc 3'"),
    ("zscore_index_order.txt", 11, "record index '4', expected 3"),
    ("zscore_extra_record.txt", 13, "more than 4 records"),
    ("zscore_zero_capacitance.txt", 2, "cbl_a_f 0 must be positive"),
    ("zscore_cbl_order.txt", 2,
     "expected 'cbl_a_f' and the read column's bitline capacitance in farads"),
    ("zscore_negative_current.txt", 9, "ia_a -20e-6 must be positive"),
    ("zscore_zero_window.txt", 12, "t_b 0 must be positive"),
    ("zscore_one_copy.txt", 8, "copies 1 must be at least 2"),
    ("zscore_empty.txt", 1, "empty file"),
    ("zscore_lag_missing.txt", 4, "expected 'lag_a_s' and the read column's lag in seconds"),
    ("zscore_lag_nonnumeric.txt", 4, "lag_a_s '20ps' is not a number"),
    ("zscore_column_dv_missing.txt", 6,
     "expected 'column_dv_a_v' and the read column's differential at SAE in volts"),
    ("zscore_column_dv_zero.txt", 7, "column_dv_b_v 0 must be positive"),
    ("zscore_window_within_lag.txt", 11, "t_b 25e-12 is not longer than lag_b_s"),
])
def test_garbled_file_fails_with_its_line(case, line, message):
    path = CASES / case
    result = run_post(path)
    output = result.stdout + result.stderr
    assert result.returncode != 0, output
    assert f"zscore_post: error: {path} line {line}: {message}" in output
    assert "z" not in figures(result.stdout)


def test_missing_file_fails(tmp_path):
    path = tmp_path / "zscore_mc.txt"
    result = run_post(path)
    output = result.stdout + result.stderr
    assert result.returncode != 0, output
    assert f"zscore_post: error: {path} line 0:" in output
    assert "z" not in figures(result.stdout)


# SIGN-OFF DEFAULT PATH

def test_default_file_is_taken_from_signoff_dir(tmp_path):
    shutil.copy(CASES / "zscore_hand.txt", tmp_path / "zscore_mc.txt")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = run_post(environment=environment)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures(result.stdout)["z"] == near(hand_z(*hand_port_a()), rel=RELATIVE)


def test_default_file_missing_fails(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = run_post(environment=environment)
    assert result.returncode != 0
    assert f"{tmp_path}/zscore_mc.txt line 0:" in result.stdout + result.stderr

    environment.pop("SIGNOFF_DIR")
    result = run_post(environment=environment)
    assert result.returncode != 0
