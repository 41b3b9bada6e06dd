import numpy as np
import pytest

from rxlane import bench, measure
from rxlane.blocks import clocking

VDD = 1.2
T0 = 2e-9
LOADS = 24


def demux_waves(even_plus, even_minus, odd_plus, odd_minus, order=clocking.BIT_ORDER):
    """Demultiplexer outputs as the latency table of clocking.py says, on a fine time grid.

    Even decision m is made at the ck0 edge T0 + m ns and odd decision m half a period later. The
    word loaded behind the ck180 source edge L = T0 + 0.5 ns + k ns holds even decisions k-4..k-1
    and odd decisions k-5..k-2, oldest first, placed on q by the given order.
    """
    time = np.arange(0, T0 + (LOADS + 8) * 4e-9, 10e-12)
    ck250 = np.zeros_like(time)
    q = np.zeros((time.size, 16))
    for j in range(LOADS):
        k = 6 + 4 * j
        load = T0 + 0.5e-9 + k * 1e-9 + 0.38e-9
        ck250[(time >= load) & (time < load + 2e-9)] = VDD
        after = time >= load + 0.2e-9
        for stream, decisions in enumerate((even_plus, even_minus, odd_plus, odd_minus)):
            first = k - 4 if stream < 2 else k - 5
            for position in range(4):
                q[after, 4 * stream + order[position]] = VDD * decisions[first + position]
    return {"time": time, "ck250": ck250, "q": q}


def speculated(bits):
    """Decisions of ideal slicers: the +h1 pair is right after a one, the -h1 pair after a zero,
    and each is wrong otherwise, so only the right selection rebuilds the bits."""
    previous = np.concatenate([[0], bits[:-1]])
    plus = np.where(previous == 1, bits, 1 - bits)
    minus = np.where(previous == 0, bits, 1 - bits)
    return plus, minus


@pytest.fixture
def line():
    bits = bench.sent_bits()
    padded = np.concatenate([np.zeros(12, int), bits, np.zeros(80, int)])
    plus, minus = speculated(padded)
    return bits, padded, plus, minus


def received(plus, minus, order=clocking.BIT_ORDER):
    wave = demux_waves(plus[0::2], minus[0::2], plus[1::2], minus[1::2], order)
    up, down = bench.decisions(wave, VDD)
    return measure.speculative_select(up, down, 0)


def test_decisions_rebuild_the_line(line):
    bits, _, plus, minus = line
    stream = received(plus, minus)
    lag, errors = measure.align_and_count(stream, bits, bench.LEAD_IN, bench.PRBS_BITS,
                                          len(stream) - bench.LEAD_IN - bench.PRBS_BITS)
    assert errors == 0
    # the first word holds bits from 2 (even) and 1 (odd) ns after T0, and 12 zeros lead the bits
    assert lag == 12 - 2 * 2


def test_one_flipped_decision_is_one_error(line):
    # Both pairs agree here, as they do on a wide eye, so the wrong bit does not propagate.
    bits, padded, _, _ = line
    decided = padded.copy()
    decided[12 + 60] ^= 1
    stream = received(decided, decided)
    _, errors = measure.align_and_count(stream, bits, bench.LEAD_IN, bench.PRBS_BITS,
                                        len(stream) - bench.LEAD_IN - bench.PRBS_BITS)
    assert errors == 1


def test_swapped_speculation_pairs_fail(line):
    bits, _, plus, minus = line
    stream = received(minus, plus)
    _, errors = measure.align_and_count(stream, bits, bench.LEAD_IN, bench.PRBS_BITS,
                                        len(stream) - bench.LEAD_IN - bench.PRBS_BITS)
    assert errors > 20


def test_reversed_word_order_fails(line):
    bits, _, plus, minus = line
    stream = received(plus, minus, order=tuple(reversed(clocking.BIT_ORDER)))
    _, errors = measure.align_and_count(stream, bits, bench.LEAD_IN, bench.PRBS_BITS,
                                        len(stream) - bench.LEAD_IN - bench.PRBS_BITS)
    assert errors > 20


def test_decisions_need_a_word_clock():
    wave = demux_waves(*(np.zeros(200, int),) * 4)
    wave["ck250"][:] = 0
    with pytest.raises(Exception):
        bench.decisions(wave, VDD)


def test_sign_magnitude_codes():
    assert bench.sign_magnitude(24, 5) == [0, 1, 1, 0, 0, 0]
    assert bench.sign_magnitude(-5, 5) == [1, 0, 0, 1, 0, 1]
    assert bench.sign_magnitude(-255, 8) == [1] + [1] * 8
    assert bench.sign_magnitude(0, 8) == [0] * 9
    for bad in (32, -32):
        with pytest.raises(ValueError):
            bench.sign_magnitude(bad, 5)


def test_code_pins_place_each_bit():
    pins = bench.code_pins([0, 24, 0, 0, -1], [22, -22, 0, 255], 19)
    assert (pins["t1s"], pins["t1m4"], pins["t1m3"], pins["t1m2"]) == (0, 1, 1, 0)
    assert (pins["t4s"], pins["t4m0"], pins["t4m1"]) == (1, 1, 0)
    assert (pins["r1s"], pins["r1m4"], pins["r1m2"], pins["r1m1"], pins["r1m0"]) == (1, 1, 1, 1, 0)
    assert all(pins[f"r3m{bit}"] == 1 for bit in range(8))
    assert [pins[f"d{bit}"] for bit in range(5)] == [1, 1, 0, 0, 1]
    assert set(pins) == set(bench.LANE_CODE_PORTS)
    with pytest.raises(ValueError):
        bench.code_pins([0] * 5, [0] * 4, 32)
    with pytest.raises(ValueError):
        bench.code_pins([0] * 4, [0] * 4, 16)


def test_transmitter_edges_sit_on_the_bit_boundaries():
    bits = np.array([1, 1, 0, 1])
    points = np.array(bench.transmitter_pwl(bits, +1).split(), float).reshape(-1, 2)
    level = bench.TX_COMMON_MODE + bench.TX_SWING / 4
    # from the rest at the common mode, the first edge is half a swing, centred on the first boundary
    assert points[0, 1] == pytest.approx(bench.TX_COMMON_MODE)
    assert points[1, 1] == pytest.approx(bench.TX_COMMON_MODE)
    assert np.mean(points[1:3, 0]) == pytest.approx(bench.TX_START, abs=1e-15)
    assert points[2, 1] == pytest.approx(level)
    # the falling edge of bit 2, centred at its start
    falling = points[3:5]
    assert np.mean(falling[:, 0]) == pytest.approx(bench.TX_START + 2 * bench.UI)
    assert falling[1, 1] == pytest.approx(bench.TX_COMMON_MODE - bench.TX_SWING / 4)
    negative = np.array(bench.transmitter_pwl(bits, -1).split(), float).reshape(-1, 2)
    assert negative[:, 1] + points[:, 1] == pytest.approx(2 * bench.TX_COMMON_MODE)


def test_resample_keeps_a_delay():
    freq = np.arange(1, 2001) * 10e6
    response = 0.5 * np.exp(-2j * np.pi * freq * 300e-12)
    grid = bench.FREQ
    resampled = bench.resample(freq, response, grid)
    assert np.allclose(resampled, 0.5 * np.exp(-2j * np.pi * grid * 300e-12), atol=1e-3)
    with pytest.raises(ValueError):
        bench.resample(freq[:100], response[:100], grid)


def operating_point(tia=(0.70, 0.60), tap3=(0.55, 0.55), tap4=(0.50, 0.52)):
    return {"tiap": tia[0], "tian": tia[1], "xana.x3p": tap3[0], "xana.x3n": tap3[1],
            "xana.x4p": tap4[0], "xana.x4n": tap4[1]}


def test_short_mode_shifts_are_low_minus_high():
    high = operating_point()
    low = operating_point(tia=(0.66, 0.62), tap3=(0.56, 0.56), tap4=(0.48, 0.50))
    shifts = bench.common_mode_shifts(low, high)
    assert shifts["tia_cm_shift_mv"] == pytest.approx(-10.0)
    assert shifts["tap_input_cm_shift_mv"] == pytest.approx(-20.0)
    assert bench.common_mode_shifts(high, low)["tap_input_cm_shift_mv"] == pytest.approx(20.0)


@pytest.mark.parametrize("worst", [3, 4])
def test_short_mode_shift_takes_the_worse_tap_in_either_place(worst):
    high = operating_point()
    moved = {3: (0.60, 0.60), 4: (0.51, 0.53)} if worst == 3 else {3: (0.56, 0.56), 4: (0.40, 0.42)}
    low = operating_point(tap3=moved[3], tap4=moved[4])
    expected = {3: 50.0, 4: -100.0}[worst]
    assert bench.common_mode_shifts(low, high)["tap_input_cm_shift_mv"] == pytest.approx(expected)


def test_short_mode_shift_needs_every_node():
    high = operating_point()
    low = operating_point()
    del low["xana.x4n"]
    with pytest.raises(bench.spice.SimulationError, match="xana.x4n"):
        bench.common_mode_shifts(low, high)


def test_enable_level_follows_the_mode():
    assert "ven enl_s 0 0.0" in bench.enable_source(0, VDD)
    assert "ven enl_s 0 1.2" in bench.enable_source(1, VDD)
    with pytest.raises(ValueError, match="en_long"):
        bench.enable_source(2, VDD)


def test_each_bench_has_its_channel_and_mode():
    assert bench.SETUPS["lane_long"] == ("channel_18db", 1)
    assert bench.SETUPS["lane_short"] == ("channel_6db", 0)
    for channel, _ in bench.SETUPS.values():
        assert (bench.ROOT / "channel" / f"{channel}.spice").exists()


DECK = """lane: test deck
* Looser tolerances
.options reltol=2e-3 trtol=10

.control
tran 2p 82.5n 0 20p
wrdata lane.txt v(tiap)-v(tian)
.endc"""


def test_deck_settings_replace_the_options_and_the_step_limit():
    changed = bench.deck_settings(DECK, "reltol=1e-3", "50p")
    assert ".options reltol=1e-3\n" in changed
    assert "trtol=10" not in changed
    assert "tran 2p 82.5n 0 50p\n" in changed
    assert bench.deck_settings(DECK) == DECK


def test_deck_settings_leave_the_defaults_for_empty_options():
    changed = bench.deck_settings(DECK, "")
    assert ".options" not in changed
    assert "tran 2p 82.5n 0 20p" in changed


def test_deck_settings_fail_without_the_lines_they_change():
    with pytest.raises(bench.spice.SimulationError, match="options"):
        bench.deck_settings(DECK.replace(".options reltol=2e-3 trtol=10\n", ""), "reltol=1e-3")
    with pytest.raises(bench.spice.SimulationError, match="tran"):
        bench.deck_settings(DECK.replace(" 0 20p", ""), max_step="50p")


def test_the_lane_deck_takes_the_settings():
    deck = bench.LANE_DECK.read_text()
    assert "tran 2p 82.5n 0 40p" in bench.deck_settings(deck, "", "40p")


def test_nearest_code_picks_250ps_from_either_side():
    delays = np.array([[200e-12] * 4, [240e-12] * 4, [262e-12] * 4, [300e-12] * 4])
    assert bench.nearest_code(delays) == 1
    assert bench.nearest_code(delays[::-1]) == 2


def test_characterise_needs_a_run():
    with pytest.raises(ValueError, match="jobs"):
        bench.characterise(None, jobs=0)


@pytest.mark.parametrize("jobs, most_at_once", [(1, 1), (2, 2), (4, 4)])
def test_characterise_runs_at_most_jobs_simulations_at_once(monkeypatch, jobs, most_at_once):
    import threading
    import time
    from concurrent.futures import ThreadPoolExecutor
    from types import SimpleNamespace

    running, most = [0], [0]
    lock = threading.Lock()

    class Stop(Exception):
        pass

    class Figures(dict):
        def __getitem__(self, key):
            raise Stop

    def busy(result):
        with lock:
            running[0] += 1
            most[0] = max(most[0], running[0])
        time.sleep(0.1)
        with lock:
            running[0] -= 1
        return result

    def clocks(corner, full=False, side_by_side=True):
        if side_by_side:
            # the searches' starting state beside the first run
            with ThreadPoolExecutor(max_workers=2) as pool:
                pool.submit(busy, None)
                pool.submit(busy, None)
        return busy(Figures())

    monkeypatch.setattr(bench.summer, "characterise", lambda corner: busy(Figures()))
    monkeypatch.setattr(bench.slicer, "characterise", lambda corner, common_mode, full=False: busy(Figures()))
    monkeypatch.setattr(bench.clocking, "characterise", clocks)
    monkeypatch.setattr(bench, "chain_response", lambda *arguments: busy((None, None, None, None)))
    with pytest.raises(Stop):
        bench.characterise(SimpleNamespace(name="tt", vdd=1.2), jobs=jobs)
    assert most[0] == most_at_once


@pytest.mark.parametrize("name, full", [("blocks", True), ("lane", False), ("lane_long", False),
                                        ("lane_short", False)])
def test_only_blocks_characterises_in_full(monkeypatch, tmp_path, name, full):
    asked = {}

    class Stop(Exception):
        pass

    def characterise(corner, channel, en_long, full=False, jobs=4):
        asked.update(channel=channel, en_long=en_long, full=full, jobs=jobs)
        raise Stop

    monkeypatch.setattr(bench, "characterise", characterise)
    monkeypatch.setattr(bench.spice.Corner, "local", classmethod(lambda cls, *arguments: None))
    monkeypatch.setattr("sys.argv", ["bench", name, "--local", "tt", "--jobs", "2"])
    with pytest.raises(Stop):
        bench.main()
    assert asked == {"channel": bench.SETUPS[name][0], "en_long": bench.SETUPS[name][1], "full": full, "jobs": 2}


@pytest.mark.parametrize("name", list(bench.SETUPS))
def test_under_signoff_a_bench_runs_one_simulation_at_a_time(monkeypatch, name):
    asked = {}

    class Stop(Exception):
        pass

    def characterise(corner, channel, en_long, full=False, jobs=4):
        asked["jobs"] = jobs
        raise Stop

    monkeypatch.setattr(bench, "characterise", characterise)
    monkeypatch.setattr(bench.spice.Corner, "from_signoff", classmethod(lambda cls: None))
    monkeypatch.setattr("sys.argv", ["bench", name])
    with pytest.raises(Stop):
        bench.main()
    assert asked == {"jobs": 1}
