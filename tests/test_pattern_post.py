import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "pattern_post.py"
TABLE = ROOT / "tests" / "cases" / "pattern_table_small.txt"
VDD = 1.2
STEP = 10e-12
EDGES_A = [10e-9, 30e-9, 50e-9, 70e-9]
EDGES_B = [10e-9, 30e-9, 50.5e-9, 70e-9]


def step(time, at, low, high, duration=50e-12):
    """A ramp from low to high starting at 'at', 50 ps unless told."""
    return low + (high - low) * np.clip((time - at) / duration, 0, 1)


TABLE_OPS = {"a": [0, 1, 0, 1], "b": [1, 0, 1, 0]}
SAE_DELAY = 1.5e-9


def waves(tmp_path, access_a=3e-9, access_b=4e-9, dv_a=0.120, dv_b=0.095,
          stuck_a_bit=None, write_glitch=False, drop=None, garble=False,
          isolation_a=100e-12, isolation_b=100e-12, precharge_a=180e-12, precharge_b=180e-12,
          flip_a=200e-12, flip_b=200e-12, bitline_a=-200e-12, bitline_b=-200e-12, stuck_cell=None,
          resolve_a=100e-12, resolve_b=100e-12, release_a=600e-12, release_b=600e-12,
          unresolved_a=False, ramp=50e-12, pass_level=0.9, tail_level=0.3, replica_kicks=()):
    """pass_level and tail_level are the probes' VDD - |V_tp| and V_tn. ramp
    is the rise time of SAE and of the isolation line's return.
    replica_kicks holds (port, time, volts) steps of 1 ns added to a replica
    bitline, which otherwise swings from VDD to 0.3 V in each read."""
    time = np.arange(0, 90e-9, STEP)
    columns = {"time": time, "v(vdd)": np.full_like(time, VDD),
               "v(threshold_pass)": np.full_like(time, pass_level),
               "v(threshold_tail)": np.full_like(time, tail_level)}
    for port, edges in (("a", EDGES_A), ("b", EDGES_B)):
        clock = np.zeros_like(time)
        for t in edges:
            clock += step(time, t, 0, VDD) - step(time, t + 10e-9, 0, VDD)
        columns[f"v({port}_clk)"] = clock
    for b in range(8):
        # A reads FF in cycle 2 and 00 in cycle 3; B reads 00 and then FF
        a = step(time, EDGES_A[1] + 2e-9, 0, VDD) - step(time, EDGES_A[2] + access_a, 0, VDD)
        if stuck_a_bit == b:
            a = np.zeros_like(time)
        if write_glitch and b == 0:
            a = a + step(time, EDGES_A[3] + 2e-9, 0, VDD)
        columns[f"v(a_dout{b})"] = a
        columns[f"v(b_dout{b})"] = step(time, EDGES_B[2] + access_b, 0, VDD)
    for port, edges, dv, first, second in (("a", EDGES_A, dv_a, 1, -1), ("b", EDGES_B, dv_b, -1, 1)):
        sae = np.zeros_like(time)
        for t in edges[1:3]:
            sae += step(time, t + 1.5e-9, 0, VDD, ramp) - step(time, t + 3e-9, 0, VDD)
        columns[f"v(xdut.xport_{port}.sae)"] = sae
        # Differential sign follows the data read in each cycle.
        sign = np.where(time < edges[2], first, second)
        # After SAE the node on the side of the data falls, reaching half
        # supply 'resolve' after SAE does, and SAE falling precharges it again.
        resolve = resolve_a if port == "a" else resolve_b
        fall = np.zeros_like(time)
        for t in edges[1:3]:
            crossing = t + SAE_DELAY + ramp / 2
            level = VDD - 0.2 - abs(dv) / 2
            # The fall starts 20 ps after the crossing, clear of the sample
            # at which the differential is read.
            span = (resolve - 20e-12) * level / (level - 0.5 * VDD)
            if port == "a" and unresolved_a:
                span = 1e-6
            fall += level * np.clip((time - crossing - 20e-12) / span, 0, 1) * (time < t + 3e-9)
        for b in range(8):
            columns[f"v(xdut.xport_{port}.sa_t{b})"] = VDD - 0.2 + sign * dv / 2 - fall * (sign < 0)
            columns[f"v(xdut.xport_{port}.sa_c{b})"] = VDD - 0.2 - sign * dv / 2 - fall * (sign > 0)
    # SAE rises 1.5 ns after each edge; the selected half's isolation line
    # rises 'isolation' earlier. The accessed row is open from 1.0 to 2.0 ns
    # and bitline precharge returns 'precharge' after it closes.
    for port, edges, isolation, gap in (("a", EDGES_A, isolation_a, precharge_a),
                                        ("b", EDGES_B, isolation_b, precharge_b)):
        read_b = [np.full_like(time, VDD), np.full_like(time, VDD)]
        precharge = np.zeros_like(time)
        lines = [np.zeros_like(time) for _ in range(16)]
        for k, t in enumerate(edges):
            address = TABLE_OPS[port][k]
            half = address & 1
            read_b[half] -= step(time, t + 0.2e-9, 0, VDD) - step(time, t + 1.5e-9 - isolation, 0, VDD, ramp)
            lines[address >> 1] += step(time, t + 1.0e-9, 0, VDD) - step(time, t + 2.0e-9, 0, VDD)
            precharge += step(time, t + 0.5e-9, 0, VDD) - step(time, t + 2.0e-9 + gap, 0, VDD)
        # busy_reset_b falls before SAE and rises again 'release' after SAE crosses half supply
        release = release_a if port == "a" else release_b
        trip = np.full_like(time, VDD)
        for t in edges[1:3]:
            trip -= step(time, t + 1.3e-9, 0, VDD) - step(time, t + SAE_DELAY + ramp / 2 + release - 25e-12, 0, VDD)
        columns[f"v(xdut.xport_{port}.xctrl.busy_reset_b)"] = trip
        columns[f"v(xdut.xport_{port}.read_b0)"] = read_b[0]
        columns[f"v(xdut.xport_{port}.read_b1)"] = read_b[1]
        columns[f"v(xdut.xport_{port}.precharge_b)"] = precharge
        for r in range(16):
            columns[f"v(xdut.{port}_wl{r})"] = lines[r]
    for port, edges in (("a", EDGES_A), ("b", EDGES_B)):
        replica = np.full_like(time, VDD)
        for t in edges:
            replica -= step(time, t + 1.0e-9, 0, VDD - 0.3, 500e-12) - step(time, t + 2.0e-9, 0, VDD - 0.3)
        for kick_port, at, volts in replica_kicks:
            if kick_port == port:
                replica += step(time, at, 0, volts) - step(time, at + 1e-9, 0, volts)
        columns[f"v(xdut.{port}_rbl)"] = replica
    # Cycle 4 writes row 0: A writes 00 into half 1 (held FF) and B writes FF
    # into half 0 (held 00). Each driven line falls 'bitline' after the
    # wordline starts to rise, and each cell crosses 'flip' after the
    # wordline crosses half supply.
    for port, edges, flip, lead, value, half in (("a", EDGES_A, flip_a, bitline_a, 0, 1),
                                                 ("b", EDGES_B, flip_b, bitline_b, 1, 0)):
        t = edges[3]
        for c in range(16):
            high_line = step(time, 0, VDD, VDD)
            driven = VDD - step(time, t + 1.0e-9 + lead, 0, VDD) + step(time, t + 2.2e-9, 0, VDD)
            written = c % 2 == half
            columns[f"v(xdut.{port}_bl{c})"] = driven if written and value == 0 else high_line
            columns[f"v(xdut.{port}_blb{c})"] = driven if written and value == 1 else high_line
            if written:
                before = VDD * (1 - value)
                cross = t + 1.0e-9 + 25e-12 + flip
                q = before + (VDD * value - before) * np.clip((time - cross + 25e-12) / 50e-12, 0, 1)
                if stuck_cell == (port, c):
                    q = np.full_like(time, before)
                columns[f"v(xdut.xarray.xcell_0_{c}.q)"] = q
                columns[f"v(xdut.xarray.xcell_0_{c}.qb)"] = VDD - q
    if drop:
        del columns[drop]
    names = list(columns)
    data = np.column_stack([columns[n] for n in names])
    path = tmp_path / "pattern_waves.txt"
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in data:
            handle.write(" ".join(f"{x:.7e}" for x in row) + "\n")
        if garble:
            handle.write(" ".join(["1.0"] * (len(names) - 1)) + " abc\n")
    return path


def run(path, table=TABLE):
    result = subprocess.run([sys.executable, str(POST), str(path), str(table)],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return result, figures


def test_known_access_and_differential(tmp_path):
    result, figures = run(waves(tmp_path))
    assert result.returncode == 0, result.stderr
    assert figures["errors"] == 0
    assert figures["bits_checked"] == 32
    assert figures["t_clk_dout_a_ns"] == pytest.approx(3.0, abs=0.01)
    assert figures["t_clk_dout_b_ns"] == pytest.approx(4.0, abs=0.01)
    assert figures["t_clk_dout_ns"] == pytest.approx(4.0, abs=0.01)
    assert figures["dv_sae_mv"] == pytest.approx(95.0, abs=0.1)


def test_record_has_each_same_row_read(tmp_path):
    sys.path.insert(0, str(POST.parent))
    import pattern_post
    out, record = [], []
    path = waves(tmp_path, dv_a=0.120, dv_b=0.095)
    pattern_post.check(pattern_post.read_table(str(TABLE)), pattern_post.read_waves(str(path)), out, record)
    found = {(cycle, port): dv for cycle, port, dv in record}
    assert sorted(found) == [(2, "a"), (2, "b"), (3, "a"), (3, "b")]
    assert found[(2, "a")] == pytest.approx(0.120, abs=1e-4)
    assert found[(3, "b")] == pytest.approx(0.095, abs=1e-4)


def test_known_write_overlap(tmp_path):
    # Wordline open from 1.0 to 2.0 ns, line driven from 0.8 ns, flip 200 ps
    _, figures = run(waves(tmp_path))
    assert figures["errors"] == 0
    assert figures["write_overlap_ratio"] == pytest.approx(1.0e-9 / 600e-12, rel=0.01)


def test_late_bitline_shortens_the_overlap(tmp_path):
    # Driven line crosses half supply 300 ps after the wordline
    _, figures = run(waves(tmp_path, bitline_a=300e-12))
    assert figures["write_overlap_ratio"] == pytest.approx(0.7e-9 / 600e-12, rel=0.01)


def test_write_overlap_worst_in_both_orders(tmp_path):
    _, first = run(waves(tmp_path, flip_a=400e-12, flip_b=200e-12))
    _, second = run(waves(tmp_path, flip_a=200e-12, flip_b=400e-12))
    assert first["write_overlap_ratio"] == pytest.approx(1.0e-9 / 1.2e-9, rel=0.01)
    assert second["write_overlap_ratio"] == pytest.approx(first["write_overlap_ratio"], rel=0.01)


def test_cell_that_never_flips_is_an_error(tmp_path):
    result, figures = run(waves(tmp_path, stuck_cell=("b", 4)))
    assert figures["errors"] == 1
    assert "cell 0,4 never flips" in result.stdout


def test_known_release_ratio(tmp_path):
    _, figures = run(waves(tmp_path, resolve_a=100e-12, release_a=600e-12, resolve_b=100e-12, release_b=900e-12))
    assert figures["release_ratio"] == pytest.approx(2.0, rel=0.02)


def test_release_ratio_worst_in_both_orders(tmp_path):
    _, first = run(waves(tmp_path, resolve_a=200e-12, resolve_b=100e-12))
    _, second = run(waves(tmp_path, resolve_a=100e-12, resolve_b=200e-12))
    assert first["release_ratio"] == pytest.approx(1.0, rel=0.02)
    assert second["release_ratio"] == pytest.approx(first["release_ratio"], rel=0.02)


def test_unresolved_amplifier_is_an_error(tmp_path):
    result, figures = run(waves(tmp_path, unresolved_a=True))
    assert figures["errors"] == 2
    assert "does not resolve" in result.stdout


def test_known_event_order_margins(tmp_path):
    _, figures = run(waves(tmp_path, isolation_a=100e-12, isolation_b=60e-12,
                           precharge_a=180e-12, precharge_b=300e-12))
    # The line passes VDD - |V_tp| (75%) 37.5 ps into its 50 ps ramp and SAE
    # passes V_tn (25%) 12.5 ps into its own.
    assert figures["isolation_to_sae_ps"] == pytest.approx(35.0, abs=1.0)
    # The wordline is timed at 10% falling, 45 ps into its 50 ps ramp, and
    # precharge at 50%, 25 ps into its ramp.
    assert figures["wordline_to_precharge_ps"] == pytest.approx(160.0, abs=1.0)


def test_event_order_worst_in_both_orders(tmp_path):
    _, first = run(waves(tmp_path, isolation_a=60e-12, isolation_b=100e-12,
                         precharge_a=300e-12, precharge_b=180e-12))
    _, second = run(waves(tmp_path, isolation_a=100e-12, isolation_b=60e-12,
                          precharge_a=180e-12, precharge_b=300e-12))
    assert first["isolation_to_sae_ps"] == pytest.approx(35.0, abs=1.0)
    assert first["isolation_to_sae_ps"] == pytest.approx(second["isolation_to_sae_ps"], abs=1.0)
    assert first["wordline_to_precharge_ps"] == pytest.approx(second["wordline_to_precharge_ps"], abs=1.0)


def test_sae_before_isolation_reads_negative(tmp_path):
    _, figures = run(waves(tmp_path, isolation_a=-200e-12))
    assert figures["isolation_to_sae_ps"] == pytest.approx(-225.0, abs=1.0)


# THRESHOLD ORDER
# With 400 ps edges the line passes 75% at 300 ps and SAE passes 25% at
# 100 ps, so a line that starts 300 ps ahead of SAE leads by 100 ps.

def test_order_margin_at_the_thresholds(tmp_path):
    _, figures = run(waves(tmp_path, isolation_a=300e-12, isolation_b=300e-12, ramp=400e-12))
    assert figures["isolation_to_sae_ps"] == pytest.approx(100.0, abs=2.0)


def test_order_margin_at_half_supply_probes(tmp_path):
    _, figures = run(waves(tmp_path, isolation_a=300e-12, isolation_b=300e-12, ramp=400e-12,
                           pass_level=0.6, tail_level=0.6))
    assert figures["isolation_to_sae_ps"] == pytest.approx(300.0, abs=2.0)


def test_order_margin_follows_the_probe_levels(tmp_path):
    # 0.8 V is passed at 267 ps and 0.4 V at 133 ps
    _, figures = run(waves(tmp_path, isolation_a=300e-12, isolation_b=300e-12, ramp=400e-12,
                           pass_level=0.8, tail_level=0.4))
    assert figures["isolation_to_sae_ps"] == pytest.approx(166.7, abs=2.0)


def test_order_margin_worst_in_both_orders(tmp_path):
    _, first = run(waves(tmp_path, isolation_a=300e-12, isolation_b=200e-12, ramp=400e-12))
    _, second = run(waves(tmp_path, isolation_a=200e-12, isolation_b=300e-12, ramp=400e-12))
    assert first["isolation_to_sae_ps"] == pytest.approx(0.0, abs=2.0)
    assert second["isolation_to_sae_ps"] == pytest.approx(first["isolation_to_sae_ps"], abs=2.0)


@pytest.mark.parametrize("levels", [{"pass_level": VDD}, {"tail_level": 0.0}, {"pass_level": 0.01}])
def test_unbiased_threshold_probe_fails(tmp_path, levels):
    result, figures = run(waves(tmp_path, **levels))
    assert result.returncode != 0
    assert "probe is not biased" in result.stderr
    assert not figures


def test_waves_without_probes_print_no_order_figure(tmp_path):
    # The model bench's short read has no probes. The figure is then left
    # out, never printed as a pass.
    sys.path.insert(0, str(POST.parent))
    import pattern_post
    path = waves(tmp_path, drop="v(threshold_pass)")
    out = []
    errors = pattern_post.check(pattern_post.read_table(str(TABLE)), pattern_post.read_waves(str(path)), out)
    assert errors == 0
    assert not any(line.startswith("isolation_to_sae_ps") for line in out)
    assert any(line.startswith("t_clk_dout_ns") for line in out)


def test_worst_is_the_same_in_both_orders(tmp_path):
    _, first = run(waves(tmp_path, access_a=4e-9, access_b=3e-9, dv_a=0.095, dv_b=0.120))
    _, second = run(waves(tmp_path, access_a=3e-9, access_b=4e-9, dv_a=0.120, dv_b=0.095))
    assert first["t_clk_dout_ns"] == pytest.approx(second["t_clk_dout_ns"], abs=0.01)
    assert first["dv_sae_mv"] == pytest.approx(second["dv_sae_mv"], abs=0.1)


def test_wrong_sign_differential_reads_negative(tmp_path):
    _, figures = run(waves(tmp_path, dv_a=-0.120))
    assert figures["dv_sae_mv"] == pytest.approx(-120.0, abs=0.1)


def test_stuck_bit_counts_a_read_error_and_a_missing_edge(tmp_path):
    result, figures = run(waves(tmp_path, stuck_a_bit=3))
    assert figures["errors"] == 2
    assert "has no DOUT edge" in result.stdout
    assert "reads 0, expected 1" in result.stdout


def test_write_that_changes_dout_is_an_error(tmp_path):
    result, figures = run(waves(tmp_path, write_glitch=True))
    assert figures["errors"] == 1
    assert "write changed DOUT bit 0" in result.stdout


@pytest.mark.parametrize("options", [{"drop": "v(b_dout4)"}, {"drop": "v(xdut.xport_a.sae)"},
                                     {"drop": "v(xdut.xport_b.precharge_b)"}, {"garble": True},
                                     {"drop": "v(xdut.xport_a.xctrl.busy_reset_b)"},
                                     {"drop": "v(xdut.xarray.xcell_0_3.qb)"}, {"drop": "v(xdut.b_blb6)"},
                                     {"drop": "v(threshold_pass)"}, {"drop": "v(threshold_tail)"}])
def test_garbled_waves_fail(tmp_path, options):
    result, figures = run(waves(tmp_path, **options))
    assert result.returncode != 0
    assert "pattern_post:" in result.stderr
    assert not figures


def test_missing_waves_fail(tmp_path):
    result, _ = run(tmp_path / "none.txt")
    assert result.returncode != 0


def test_table_with_wrong_cycle_count_fails(tmp_path):
    table = tmp_path / "table.txt"
    table.write_text(TABLE.read_text().replace("cycles 4", "cycles 5"))
    result, _ = run(waves(tmp_path), table)
    assert result.returncode != 0


def test_clock_with_missing_edge_fails(tmp_path):
    table = tmp_path / "table.txt"
    table.write_text(TABLE.read_text().replace("cycles 4", "cycles 5") + "5 R0 R0 -\n")
    result, _ = run(waves(tmp_path), table)
    assert result.returncode != 0
    assert "rising edges" in result.stderr


def test_replica_within_the_rails_reads_zero(tmp_path):
    _, figures = run(waves(tmp_path))
    assert figures["replica_above_mv"] == pytest.approx(0.0, abs=0.1)
    assert figures["replica_below_mv"] == pytest.approx(0.0, abs=0.1)
    assert figures["replica_excursion_mv"] == pytest.approx(0.0, abs=0.1)


def test_known_replica_excursion(tmp_path):
    # A kick of 40 mV above VDD while precharged, and one of 340 mV down
    # while the line sits at 0.3 V, which ends 40 mV below ground.
    kicks = (("a", 25e-9, 0.040), ("b", EDGES_B[1] + 1.6e-9, -0.340))
    _, figures = run(waves(tmp_path, replica_kicks=kicks))
    assert figures["replica_above_mv"] == pytest.approx(40.0, abs=0.2)
    assert figures["replica_below_mv"] == pytest.approx(40.0, abs=0.2)
    assert figures["replica_excursion_mv"] == pytest.approx(40.0, abs=0.2)


def test_replica_excursion_worst_in_both_orders(tmp_path):
    first = (("a", 25e-9, 0.030), ("b", 26e-9, 0.070), ("a", EDGES_A[1] + 1.6e-9, -0.320))
    second = (("a", 25e-9, 0.070), ("b", 26e-9, 0.030), ("b", EDGES_B[1] + 1.6e-9, -0.320))
    _, one = run(waves(tmp_path, replica_kicks=first))
    _, two = run(waves(tmp_path, replica_kicks=second))
    for figures in (one, two):
        assert figures["replica_above_mv"] == pytest.approx(70.0, abs=0.2)
        assert figures["replica_below_mv"] == pytest.approx(20.0, abs=0.2)
        assert figures["replica_excursion_mv"] == pytest.approx(70.0, abs=0.2)


def test_replica_kick_before_the_first_edge_is_left_out(tmp_path):
    _, figures = run(waves(tmp_path, replica_kicks=(("a", 2e-9, 0.200),)))
    assert figures["replica_above_mv"] == pytest.approx(0.0, abs=0.1)


def test_missing_replica_bitline_fails(tmp_path):
    result, figures = run(waves(tmp_path, drop="v(xdut.b_rbl)"))
    assert result.returncode != 0
    assert "xdut.b_rbl" in result.stderr
    assert not figures
