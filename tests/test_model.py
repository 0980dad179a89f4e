# ==========================================================================
# test_model.py    Real-number model and its run scripts
# ==========================================================================

import math
import re
from pathlib import Path

import numpy as np
import pytest

from dockcoil import model, process
from dockcoil.model_bench import board_at_corner, percent_error
from dockcoil.model_records import board_with, phase_spread, qpsk_symbols, symbol_ends
from dockcoil.transistor_runs import prbs7
from dockcoil.waveform import InputError

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
ROUND = CASES / "model_round.par"
BOARD = ROOT / "spice" / "board.spice"

TRAP_HARMONICS = (3, 5, 7, 9)

# The detuned board moves every trap value, so one whose plusarg never
# reaches the model shows against the phasor sum.
BOARDS = {
    "four":    {},
    "two":     {"traps": 2, "cd": 6.2e-12},
    "none":    {"traps": 0},
    "detuned": {"l3": 430e-9, "c3": 16.5e-12, "q3": 20.0,
                "l5": 510e-9, "c5": 5.0e-12,  "q5": 45.0,
                "l7": 440e-9, "c7": 3.0e-12,  "q7": 12.0,
                "l9": 500e-9, "c9": 1.9e-12,  "q9": 60.0},
}


def read_par(path):
    values = {}
    for line in path.read_text().splitlines():
        if line and not line.startswith("#"):
            name, value = line.split()
            values[name] = float(value)
    return values


@pytest.fixture(scope="module")
def runner(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    return folder, model.build(folder)


# ==========================================================================
# Figure lines and numbers
# ==========================================================================

def test_figures_parse():
    text = "code = 16\npower_uw = 790.2\nnoise line\nMODEL DONE\n"
    assert model.parse_figures(text) == {"code": 16.0, "power_uw": 790.2}


def test_figures_need_finish():
    with pytest.raises(InputError):
        model.parse_figures("code = 16\n")


@pytest.mark.parametrize("line", ["code = sixteen", "power_uw = nan", "power_uw = inf"])
def test_figures_garbled(line):
    with pytest.raises(InputError):
        model.parse_figures(f"{line}\nMODEL DONE\n")


@pytest.mark.parametrize("text, value", [("39p", 39e-12), ("1.0u", 1e-6), ("20e6", 20e6),
                                         ("0.05", 0.05), ("2meg", 2e6), ("3m", 3e-3),
                                         ("470n", 470e-9), ("15f", 15e-15)])
def test_spice_number(text, value):
    assert model.spice_number(text) == pytest.approx(value, rel=1e-12, abs=0)


@pytest.mark.parametrize("text", ["", "p39", "1.0x", "{l1}"])
def test_spice_number_garbled(text):
    with pytest.raises(InputError):
        model.spice_number(text)


def test_board_values_missing(tmp_path):
    board = tmp_path / "board.spice"
    board.write_text(".param l1 = 1.0u\n.param c_tank = 39p\n")
    with pytest.raises(InputError):
        model.board_values(board)


def test_board_values_of_the_four_trap_board():
    board = model.board_values()
    assert board["traps"] == 4 and isinstance(board["traps"], int)
    assert board["cd"] == pytest.approx(5.7e-12, rel=1e-9, abs=0)
    assert [board[f"c{harmonic}"] for harmonic in TRAP_HARMONICS] == pytest.approx(
        [15.0e-12, 5.39e-12, 2.75e-12, 1.66e-12], rel=1e-9, abs=0)
    assert all(board[f"q{harmonic}"] == 30 for harmonic in TRAP_HARMONICS)
    assert "r3" not in board


@pytest.mark.parametrize("name, lines", [("q7", []),
                                         ("traps", [".param traps = 2.5"]),
                                         ("traps", [".param traps = {2+2}"]),
                                         ("c9", [".param c9 = 1.66x"]),
                                         ("cd", [".param cd = 5.8p", ".param cd = 6.2p"])])
def test_board_values_garbled(tmp_path, name, lines):
    text = BOARD.read_text()
    card = re.compile(rf"^\.param\s+{name}\s*=.*$", re.MULTILINE)
    assert len(card.findall(text)) == 1
    board = tmp_path / "board.spice"
    board.write_text(card.sub("\n".join(lines), text))
    with pytest.raises(InputError):
        model.board_values(board)


@pytest.mark.parametrize("text, value", [("4", 4), ("2.0", 2), ("0", 0)])
def test_trap_count_is_an_integer(text, value):
    count = model.board_value("traps", text)
    assert count == value and isinstance(count, int)
    assert model.plusargs({"traps": count}) == [f"+traps={value}"]


@pytest.mark.parametrize("text", ["2.5", "2p", "two"])
def test_trap_count_garbled(text):
    with pytest.raises(InputError):
        model.board_value("traps", text)


@pytest.fixture
def corner_board(monkeypatch):
    for name in model.BOARD_VALUES:
        monkeypatch.delenv(f"SIGNOFF_{name.upper()}", raising=False)
    return monkeypatch


def test_board_at_corner_reads_overrides(corner_board):
    corner_board.setenv("SIGNOFF_TRAPS", "2.0")
    corner_board.setenv("SIGNOFF_CD", "6.2p")
    corner_board.setenv("SIGNOFF_C7", "3p")
    board = board_at_corner()
    assert board["traps"] == 2 and isinstance(board["traps"], int)
    assert board["cd"] == pytest.approx(6.2e-12, rel=1e-9, abs=0)
    assert board["c7"] == pytest.approx(3e-12, rel=1e-9, abs=0)


@pytest.mark.parametrize("name, text", [("traps", "2.5"), ("cd", "{cd}"), ("c7", "3x")])
def test_board_at_corner_garbled(corner_board, name, text):
    corner_board.setenv(f"SIGNOFF_{name.upper()}", text)
    with pytest.raises(InputError):
        board_at_corner()


def test_records_board_changes():
    board = board_with(["traps=2", "cd=6.2p"])
    assert board["traps"] == 2 and board["cd"] == pytest.approx(6.2e-12, rel=1e-9, abs=0)
    for change in (["trap=2"], ["traps"], ["traps=1.5"]):
        with pytest.raises(InputError):
            board_with(change)


def test_model_defaults_match_board():
    text = (ROOT / "model/coil_model.sv").read_text()
    board = model.board_values()
    for name, value in board.items():
        line = next(line for line in text.splitlines()
                    if line.strip().startswith((f"real {name} ", f"integer {name} ")))
        default = float(line.split("=")[1].strip(" ;"))
        assert default == pytest.approx(value, rel=1e-9, abs=0), name


def test_percent_error_both_orders():
    assert percent_error(110.0, 100.0) == pytest.approx(10.0)
    assert percent_error(90.0, 100.0) == pytest.approx(10.0)
    assert percent_error(100.0, 90.0) == pytest.approx(100.0 / 9.0)
    with pytest.raises(InputError):
        percent_error(1.0, 0.0)


# ==========================================================================
# PRBS7
# ==========================================================================

def test_prbs7_starts_with_seed_and_repeats():
    bits = prbs7(0b1011010, 254)
    assert bits[:7] == [1, 0, 1, 1, 0, 1, 0]
    assert bits[7] == 1 ^ 0
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64


def test_prbs7_bad_seed():
    with pytest.raises(ValueError):
        prbs7(0, 10)


# ==========================================================================
# Model against an independent phasor sum
# ==========================================================================

def trap_chain(board, s):
    """The first board["traps"] traps in series, each with loss sqrt(L/C)/Q."""
    total = 0
    for harmonic in TRAP_HARMONICS[:board["traps"]]:
        inductance, capacitance, quality = (board[f"{part}{harmonic}"] for part in "lcq")
        branch = math.sqrt(inductance / capacitance) / quality + s * inductance
        total = total + branch / (1 + s * capacitance * branch)
    return total


def network(values, board, code, half, frequency):
    """Drive path and tank for one volt at the ideal source, in numpy."""
    s = 2j * math.pi * np.asarray(frequency)
    ron = 0.5 * (values["ron_p"] + values["ron_n"])
    r_coil = 2 * math.pi * board["f_carrier"] * board["l1"] / board["q_coil"]

    bond = board["r_bond"] + s * board["l_bond"]
    bank = values["c_bank_0"] + half * values["c_half"] + sum(
        values[f"c_bit{k}"] for k in range(5) if code >> k & 1)
    loss = values["g_bank_0"] + half * values["g_half"] + sum(
        values[f"g_bit{k}"] for k in range(5) if code >> k & 1)
    chip = 1 / (s * (values["c_tank_chip"] + bank) + values["g_tank_chip"] + loss)
    coil = s * board["l1"] + r_coil + 1 / (s * board["c_vmid"])
    tank = 1 / (s * (board["c_tank"] + board["c_board"]) + 1 / coil + 1 / (bond + chip))
    z_cd = trap_chain(board, s) + 1 / (s * board["cd"])

    # ladder from the tank back to the source
    board_node = 1 / (s * board["c_board"] + 1 / (z_cd + tank))
    drv_node = 1 / (s * values["c_drv_ext"] + 1 / (bond + board_node))
    v_drv = drv_node / (ron + drv_node)
    v_board = v_drv * board_node / (bond + board_node)
    v_tank_board = v_board * tank / (z_cd + tank)
    return {"z_in": ron + drv_node, "v_drv": v_drv, "path": bond + z_cd,
            "v_tank": v_tank_board * chip / (bond + chip), "i_coil": v_tank_board / coil}


def square_wave(values, k):
    swing = 1 - np.exp(-2j * math.pi * k * values["duty"])
    return values["vdd"] * swing / (1j * math.pi * k)


def carrier(values, board, code, half):
    """Coil current and tank phase against the path's Norton current."""
    nodes = network(values, board, code, half, board["f_carrier"])
    coil_pp = 2e3 * abs(square_wave(values, 1) * nodes["i_coil"])
    phase = math.degrees(np.angle(nodes["v_tank"]) - np.angle(nodes["v_drv"] / nodes["path"]))
    return coil_pp, (phase + 180) % 360 - 180


def harmonic_power(values, board, code, half, last=500):
    """Source power of harmonics 2 to 40 times last, whole network throughout."""
    k = np.arange(2, 40 * last + 1)
    nodes = network(values, board, code, half, k * board["f_carrier"])
    return 0.5 * float(np.sum(np.abs(square_wave(values, k)) ** 2 * np.real(1 / nodes["z_in"])))


def third_harmonic(values, board, code, half):
    first, third = (abs(square_wave(values, k)
                        * network(values, board, code, half, k * board["f_carrier"])["i_coil"])
                    for k in (1, 3))
    return 20 * math.log10(third / first)


def board_named(name):
    return dict(model.board_values(), **BOARDS[name])


@pytest.mark.parametrize("name", BOARDS)
def test_code_table_matches_phasors(runner, name):
    folder, vvp = runner
    board = board_named(name)
    _, text = model.run(vvp, folder, ROUND, "codes", **board)
    rows = [line.split() for line in text.splitlines()
            if len(line.split()) == 6 and line.split()[0].isdigit()]
    values = read_par(ROUND)
    for code, half in [(0, 0), (16, 1), (31, 1), (9, 0)]:
        row = next(row for row in rows if int(row[0]) == code and int(row[1]) == half)
        coil_pp, phase = carrier(values, board, code, half)
        assert float(row[2]) == pytest.approx(phase, abs=0.01)
        assert float(row[3]) == pytest.approx(coil_pp, rel=0.001)


@pytest.mark.parametrize("name", BOARDS)
def test_harmonics_match_phasors(runner, tmp_path, name):
    """Duty off 0.5 so that even harmonics load the source too."""
    folder, vvp = runner
    values = dict(read_par(ROUND), duty=0.46)
    params = tmp_path / "duty.par"
    params.write_text("".join(f"{key} {value:.9e}\n" for key, value in values.items()))
    data = folder / "two.txt"
    data.write_text("0\n1\n")
    board = board_named(name)
    figures, _ = model.run(vvp, folder, params, "power", code=12, data=data.name, **board)
    assert figures["traps"] == board["traps"]
    assert figures["harmonics_uw"] == pytest.approx(
        1e6 * harmonic_power(values, board, 12, 1), rel=0.001)
    assert figures["h3_dbc"] == pytest.approx(third_harmonic(values, board, 12, 1), abs=0.01)


def test_coil_current_follows_l1_and_drive(runner):
    folder, vvp = runner
    board = model.board_values()
    low, _ = model.run(vvp, folder, ROUND, "trim", **dict(board, l1=0.9e-6))
    high, _ = model.run(vvp, folder, ROUND, "trim", **dict(board, l1=1.1e-6))
    assert low["code"] > high["code"]
    assert abs(low["phase_signed_deg"]) < 12 and abs(high["phase_signed_deg"]) < 12
    half_drive, _ = model.run(vvp, folder, ROUND, "trim", **dict(board, vdd=0.9))
    full_drive, _ = model.run(vvp, folder, ROUND, "trim", **board)
    assert half_drive["coil_pp_ma"] == pytest.approx(full_drive["coil_pp_ma"] / 2, rel=0.01)


@pytest.mark.parametrize("traps", [0, 2, 4])
def test_drive_capacitance_power(runner, tmp_path, traps):
    """With C_D open the supply only charges the DRV node and board: C V^2 f."""
    folder, vvp = runner
    values = read_par(ROUND)
    values.update(e_front=0.0, e_stage=0.0, p_static=0.0)
    params = tmp_path / "open.par"
    params.write_text("".join(f"{name} {value:.9e}\n" for name, value in values.items()))
    data = folder / "one.txt"
    data.write_text("0\n" * 4)
    board = dict(model.board_values(), cd=1e-18, traps=traps)
    figures, _ = model.run(vvp, folder, params, "power", code=0, data=data.name, **board)
    expected = (values["c_drv_ext"] + board["c_board"]) * values["vdd"] ** 2 * board["f_carrier"]
    assert figures["power_uw"] == pytest.approx(expected * 1e6, rel=0.03)


def test_missing_parameter_fails(runner, tmp_path):
    folder, vvp = runner
    params = tmp_path / "short.par"
    params.write_text("".join(line + "\n" for line in ROUND.read_text().splitlines()
                              if not line.startswith("c_bit3")))
    data = folder / "one.txt"
    data.write_text("0\n")
    with pytest.raises(InputError):
        model.run(vvp, folder, params, "power", code=0, data=data.name)


def test_garbled_data_fails(runner):
    folder, vvp = runner
    data = folder / "bad.txt"
    data.write_text("0\n1\n2\n")
    with pytest.raises(InputError):
        model.run(vvp, folder, ROUND, "power", code=0, data=data.name)


@pytest.mark.parametrize("change", [{"traps": 5}, {"traps": -1}, {"traps": "2.5"},
                                    {"traps": ""}, {"c7": "abc"}, {"q9": "30x"}])
def test_garbled_board_fails(runner, change):
    folder, vvp = runner
    board = dict(model.board_values(), **change)
    with pytest.raises(InputError):
        model.run(vvp, folder, ROUND, "trim", **board)


# ==========================================================================
# QPSK
# ==========================================================================

QPSK_ORDER = ((0, 0), (0, 1), (1, 1), (1, 0))


def wrapped(angle):
    return (angle + 180.0) % 360.0 - 180.0


def test_qpsk_plusargs():
    assert model.plusargs({"qpsk": True, "trace": False, "code": 3}) == ["+qpsk", "+code=3"]


def test_qpsk_data_file(tmp_path):
    data = tmp_path / "pairs.txt"
    model.write_qpsk(data, QPSK_ORDER)
    assert data.read_text() == "00\n01\n11\n10\n"
    for pair in [(1, 2), (0,), (0, 1, 1)]:
        with pytest.raises(InputError):
            model.write_qpsk(data, [pair])


def test_qpsk_symbols_are_seeded():
    symbols = qpsk_symbols(1000)
    assert symbols.shape == (1000, 2)
    assert np.array_equal(symbols, qpsk_symbols(1000))
    for pair in QPSK_ORDER:
        assert 200 < np.sum(np.all(symbols == pair, axis=1)) < 300


def test_qpsk_points_lag_by_quarter_periods(runner):
    """Each point held for 48 periods, long enough to settle to the phasor sum."""
    folder, vvp = runner
    data = folder / "points.txt"
    model.write_qpsk(data, [pair for pair in QPSK_ORDER for _ in range(6)])
    board = model.board_values()
    model.run(vvp, folder, ROUND, "power", code=16, data=data.name, trace="points_trace.txt",
              qpsk=True, **board)
    trace = model.read_trace(folder / "points_trace.txt")

    values = read_par(ROUND)
    current = square_wave(values, 1) * network(values, board, 16, 1, board["f_carrier"])["i_coil"]
    ends = [48 * (index + 1) - 1 for index in range(4)]
    phases = trace["coil_phase_deg"][ends]
    for index, (pair, phase) in enumerate(zip(QPSK_ORDER, phases)):
        assert model.QPSK_STEPS[pair] == index
        assert trace["data"][ends[index]] == pair[0] and trace["data_q"][ends[index]] == pair[1]
        expected = math.degrees(np.angle(current)) - 90.0 * index
        assert wrapped(phase - expected) == pytest.approx(0.0, abs=0.01)
    for before, after in zip(phases, phases[1:]):
        assert wrapped(after - before) == pytest.approx(-90.0, abs=0.01)
    assert trace["coil_pp_ma"][ends] == pytest.approx([2e3 * abs(current)] * 4, rel=0.001)


OFF_BENCH = """
`timescale 1ns / 1ps
module qpsk_off_tb;
    logic ph = 1'b0, data = 1'b0;
    logic pd_low, pd_high, pd_open, pd_on;
    coil_model low  (.ph(ph), .tx_en(1'b1), .data(data), .data_q(1'b0), .qpsk_en(1'b0),
                     .bank(5'd16), .half(1'b1), .bias_en(1'b0), .pd(pd_low));
    coil_model high (.ph(ph), .tx_en(1'b1), .data(data), .data_q(1'b1), .qpsk_en(1'b0),
                     .bank(5'd16), .half(1'b1), .bias_en(1'b0), .pd(pd_high));
    coil_model open (.ph(ph), .tx_en(1'b1), .data(data),
                     .bank(5'd16), .half(1'b1), .bias_en(1'b0), .pd(pd_open));
    coil_model on   (.ph(ph), .tx_en(1'b1), .data(data), .data_q(1'b1), .qpsk_en(1'b1),
                     .bank(5'd16), .half(1'b1), .bias_en(1'b0), .pd(pd_on));
    always #25 ph = ~ph;
    initial begin
        repeat (40) begin
            repeat (4) @(posedge ph);
            #1;
            $display("row %.6f %.6f %.6f %.6f %.6f %.6f %.6f", low.coil_phase_deg,
                     high.coil_phase_deg, open.coil_phase_deg, on.coil_phase_deg,
                     low.power_w, high.power_w, open.power_w);
            data = $random;
        end
        $display("MODEL DONE");
        $finish;
    end
endmodule
"""


def test_qpsk_off_ignores_data_q(tmp_path):
    bench = tmp_path / "qpsk_off_tb.sv"
    bench.write_text(OFF_BENCH)
    image = model.build(tmp_path, "qpsk_off_tb", bench)
    output = process.run(["vvp", "-n", str(image), f"+params={ROUND}"], tmp_path, 60)
    assert "MODEL DONE" in output and "FATAL" not in output
    rows = [line.split()[1:] for line in output.splitlines() if line.startswith("row ")]
    assert len(rows) == 40
    for row in rows:
        low, high, unconnected, enabled = row[:4]
        assert high == low and unconnected == low
        assert row[5] == row[4] and row[6] == row[4]
    assert max(abs(wrapped(float(row[3]) - float(row[0]))) for row in rows) > 45


def test_qpsk_power_reads_pairs(runner):
    """00 and 11 are BPSK's 0 and 1, so both runs draw the same energy."""
    folder, vvp = runner
    pattern = [0, 1, 1, 0, 1, 0, 0, 0, 1, 1]
    bpsk_data = folder / "bpsk_pattern.txt"
    bpsk_data.write_text("".join(f"{bit}\n" for bit in pattern))
    qpsk_data = folder / "qpsk_pattern.txt"
    model.write_qpsk(qpsk_data, [(bit, bit) for bit in pattern])
    bpsk, _ = model.run(vvp, folder, ROUND, "power", code=12, data=bpsk_data.name)
    qpsk, _ = model.run(vvp, folder, ROUND, "power", code=12, data=qpsk_data.name, qpsk=True)
    assert qpsk["symbols"] == bpsk["symbols"] == len(pattern)
    assert qpsk["energy_nj"] == bpsk["energy_nj"]
    assert qpsk["energy_bit_nj"] == pytest.approx(qpsk["energy_nj"] / 2, rel=1e-5)
    assert bpsk["energy_bit_nj"] == bpsk["energy_nj"]

    model.write_qpsk(qpsk_data, QPSK_ORDER * 3)
    mixed, _ = model.run(vvp, folder, ROUND, "power", code=12, data=qpsk_data.name, qpsk=True)
    assert mixed["symbols"] == 12
    assert mixed["energy_bit_nj"] == pytest.approx(mixed["energy_nj"] / 2, rel=1e-5)


@pytest.mark.parametrize("line", ["2", "012", "ab", "0 1", "1", "", "0x"])
def test_qpsk_garbled_symbol_fails(runner, line):
    folder, vvp = runner
    data = folder / "bad_pairs.txt"
    data.write_text(f"00\n{line}\n01\n")
    with pytest.raises(InputError):
        model.run(vvp, folder, ROUND, "power", code=0, data=data.name, qpsk=True)


@pytest.mark.parametrize("mode, values", [("power", {"qpsk": "1"}), ("trim", {"qpsk": True})])
def test_qpsk_flag_misused_fails(runner, mode, values):
    folder, vvp = runner
    data = folder / "pairs.txt"
    model.write_qpsk(data, QPSK_ORDER)
    with pytest.raises(InputError):
        model.run(vvp, folder, ROUND, mode, code=0, data=data.name, **values)


@pytest.mark.parametrize("errors", [[4.0, -1.0, -1.0, -1.0, -1.0],
                                    [-1.0, -1.0, -1.0, -1.0, 4.0],
                                    [-4.0, 1.0, 1.0, 1.0, 1.0],
                                    [1.0, 1.0, 1.0, 1.0, -4.0]])
def test_phase_spread_worst_both_orders(errors):
    """A common rotation of 170 deg puts the points across the +-180 deg seam."""
    steps = np.array([0, 1, 2, 3, 2])
    phases = wrapped(170.0 - 90.0 * steps + np.array(errors))
    sigma, worst, rotation = phase_spread(phases, steps)
    assert worst == pytest.approx(4.0, abs=0.01)
    assert sigma == pytest.approx(2.0, abs=0.01)
    assert rotation == pytest.approx(170.0, abs=0.01)


def test_phase_spread_needs_phases():
    with pytest.raises(InputError):
        phase_spread([], [])
    with pytest.raises(InputError):
        phase_spread([1.0, 2.0], [0])


def test_trace_must_follow_symbols():
    pairs = np.array(QPSK_ORDER)
    trace = {"period": np.arange(32.0), "data": np.repeat(pairs[:, 0], 8),
             "data_q": np.repeat(pairs[:, 1], 8)}
    assert list(symbol_ends(trace, pairs)) == [7, 15, 23, 31]
    with pytest.raises(InputError):
        symbol_ends(trace, pairs[::-1])
    with pytest.raises(InputError):
        symbol_ends(trace, pairs[:3])
