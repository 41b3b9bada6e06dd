"""Front end: transmitter, board channel, pads and rx_term as one small-signal path."""

from pathlib import Path

import numpy as np

from rxlane import spice

ROOT = Path(__file__).resolve().parents[2]
CHANNELS = ("channel_14db", "channel_18db")

# Uniform grid, as the model's inverse FFT needs
FREQ_STEP_HZ = 10e6
FREQ_HZ = np.arange(1, 2001) * FREQ_STEP_HZ

TX_COMMON_MODE_V = 0.7
PAD_FF = 200

# The circuits hang on x0, not on the pads: the first delay cell's input pair (123 fF a side at tt, from
# an AC run of the cell) and tap 0's lower pair with its wire (240 fF, the delay fixture's estimate).
# Through the 25 ohm halves the pad sees about a quarter of it.
X0_LOAD_FF = 360


def deck(corner: spice.Corner, channel: str) -> str:
    if channel not in CHANNELS:
        raise ValueError(f"unknown channel {channel!r}; expected one of {CHANNELS}")
    return f"""
.include {ROOT / 'channel' / (channel + '.spice')}
vsupply supply 0 dc {corner.vdd}
rsupply supply vdd 0.2

* transmitter, 1 V differential EMF
vtxp txsp 0 dc {TX_COMMON_MODE_V} ac 0.5
vtxn txsn 0 dc {TX_COMMON_MODE_V} ac 0.5 180
rtxp txsp txp 50
rtxn txsn txn 50
ctxp txp 0 {PAD_FF}f
ctxn txn 0 {PAD_FF}f
xch txp txn padp padn {channel}

* receive pads, termination and the circuits on x0
cpadp padp 0 {PAD_FF}f
cpadn padn 0 {PAD_FF}f
xterm padp padn x0p x0n vdd 0 rx_term
xloadp x0p 0 cparasitic c={X0_LOAD_FF}f
xloadn x0n 0 cparasitic c={X0_LOAD_FF}f

* termination alone, driven by a differential current
xprobe probep proben probex0p probex0n vdd 0 rx_term
iprobe proben probep dc 0 ac 1

* termination with the circuits on x0, driven the same way
xloaded loadedp loadedn loadedx0p loadedx0n vdd 0 rx_term
xloadedp loadedx0p 0 cparasitic c={X0_LOAD_FF}f
xloadedn loadedx0n 0 cparasitic c={X0_LOAD_FF}f
iloaded loadedn loadedp dc 0 ac 1

.control
op
let pad_cm = (v(padp) + v(padn)) / 2
let term_cm = (v(probep) + v(proben)) / 2
echo "pad_cm = $&pad_cm"
echo "term_cm = $&term_cm"
ac lin {len(FREQ_HZ)} {FREQ_HZ[0]:g} {FREQ_HZ[-1]:g}
let pad = v(padp) - v(padn)
let x0 = v(x0p) - v(x0n)
let probe = v(probep) - v(proben)
let loaded = v(loadedp) - v(loadedn)
let pad_re = real(pad)
let pad_im = imag(pad)
let x0_re = real(x0)
let x0_im = imag(x0)
let probe_re = real(probe)
let probe_im = imag(probe)
let loaded_re = real(loaded)
let loaded_im = imag(loaded)
wrdata front.txt pad_re pad_im x0_re x0_im probe_re probe_im loaded_re loaded_im
.endc
"""


def side_capacitance_ff(impedance: complex, freq_hz: float) -> float:
    """Capacitance on each side from the differential impedance between two pads."""
    return float((2 / impedance).imag / (2 * np.pi * freq_hz) * 1e15)


def characterise(corner: spice.Corner, channel: str = "channel_14db") -> dict:
    """Pad and x0 responses of the front end at one corner.

    pad_response is the differential pad voltage over the differential EMF, so a matched
    lossless path gives 0.5, and x0_response is the same at x0. pad_loss_db_1ghz is the loss
    against that matched half. termination_ohm is per side at 10 MHz and rx_term_ff the
    capacitance that rx_term itself puts on each pad at 1 GHz. x0_load_at_pad_ff is what the
    circuits on x0 add to each pad at 1 GHz, and x0_ratio the x0 signal over the pad signal at
    10 MHz. term_cm_v is the level that rx_term holds its pads at with no transmitter attached.
    """
    folder = spice.run(corner, f"front_{channel}", deck(corner, channel))
    levels = spice.measures(folder, ["pad_cm", "term_cm"])
    table = spice.read_table(folder / "front.txt", columns=16)
    freq = table[:, 0]
    if len(freq) != len(FREQ_HZ) or not np.allclose(freq, FREQ_HZ, rtol=1e-9):
        raise spice.SimulationError(f"front_{channel}: frequency grid is not the 10 MHz grid it asked for")
    pad, x0, probe, loaded = (table[:, 4 * k + 1] + 1j * table[:, 4 * k + 3] for k in range(4))
    if np.any(pad == 0) or np.any(probe == 0) or np.any(loaded == 0):
        raise spice.SimulationError(f"front_{channel}: a response is zero, the termination is open or shorted")

    at_1ghz = int(np.argmin(np.abs(freq - 1e9)))
    own_ff = side_capacitance_ff(probe[at_1ghz], freq[at_1ghz])
    return {
        "corner": corner.name,
        "channel": channel,
        "freq_hz": freq,
        "pad_response": pad,
        "x0_response": x0,
        "pad_loss_db_1ghz": float(-20 * np.log10(2 * abs(pad[at_1ghz]))),
        "termination_ohm": float(probe[0].real / 2),
        "rx_term_ff": own_ff,
        "x0_load_at_pad_ff": side_capacitance_ff(loaded[at_1ghz], freq[at_1ghz]) - own_ff,
        "x0_ratio": float(abs(x0[0] / pad[0])),
        "pad_cm_v": levels["pad_cm"],
        "term_cm_v": levels["term_cm"],
        "x0_load_ff": X0_LOAD_FF,
    }


def main() -> None:
    """Termination figures at locked or crossed corners, for the termination's design note."""
    import sys

    from rxlane import crossed

    names = sys.argv[1:] or ["tt", "slow", "fast"]
    rows = []
    for name in names:
        workdir = ROOT / "build" / "work" / "front" / name
        if name in crossed.CORNERS:
            corner = spice.Corner.crossed(name, *crossed.CORNERS[name], workdir, cells=["rx_term"])
        else:
            corner = spice.Corner.local(name, workdir, cells=["rx_term"])
        result = characterise(corner)
        rows.append(f"{name:20s} {result['termination_ohm']:6.1f} {result['rx_term_ff']:6.1f} "
                    f"{result['x0_ratio']:6.3f} {result['x0_load_at_pad_ff']:6.1f} {result['pad_loss_db_1ghz']:6.2f} "
                    f"{result['term_cm_v']:6.3f}")
    print("corner               ohm/side  fF/pad  x0/pad  x0 fF at pad  loss dB  cm V")
    print("\n".join(rows))


if __name__ == "__main__":
    main()
