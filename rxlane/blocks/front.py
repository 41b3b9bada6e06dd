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

# Stand-in for the first delay cell's input pair and tap 0's Gilbert pair on each pad
CIRCUIT_LOAD_FF = 60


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

* receive pads and load
cpadp padp 0 {PAD_FF}f
cpadn padn 0 {PAD_FF}f
xloadp padp 0 cparasitic c={CIRCUIT_LOAD_FF}f
xloadn padn 0 cparasitic c={CIRCUIT_LOAD_FF}f
xterm padp padn x0p x0n vdd 0 rx_term

* termination alone, driven by a differential current
xprobe probep proben probex0p probex0n vdd 0 rx_term
iprobe proben probep dc 0 ac 1

.control
op
let pad_cm = (v(padp) + v(padn)) / 2
let term_cm = (v(probep) + v(proben)) / 2
echo "pad_cm = $&pad_cm"
echo "term_cm = $&term_cm"
ac lin {len(FREQ_HZ)} {FREQ_HZ[0]:g} {FREQ_HZ[-1]:g}
let pad = v(padp) - v(padn)
let probe = v(probep) - v(proben)
let pad_re = real(pad)
let pad_im = imag(pad)
let probe_re = real(probe)
let probe_im = imag(probe)
wrdata front.txt pad_re pad_im probe_re probe_im
.endc
"""


def characterise(corner: spice.Corner, channel: str = "channel_14db") -> dict:
    """Pad response of the front end at one corner.

    pad_response is the differential pad voltage over the differential EMF, so a matched
    lossless path gives 0.5. pad_loss_db_1ghz is the loss against that matched half.
    termination_ohm is per side at 10 MHz, and rx_term_ff the capacitance that rx_term
    itself puts on each pad at 1 GHz, beside the pad and circuit load. term_cm_v is the
    level that rx_term holds its pads at with no transmitter attached.
    """
    folder = spice.run(corner, f"front_{channel}", deck(corner, channel))
    levels = spice.measures(folder, ["pad_cm", "term_cm"])
    table = spice.read_table(folder / "front.txt", columns=8)
    freq = table[:, 0]
    if len(freq) != len(FREQ_HZ) or not np.allclose(freq, FREQ_HZ, rtol=1e-9):
        raise spice.SimulationError(f"front_{channel}: frequency grid is not the 10 MHz grid it asked for")
    pad = table[:, 1] + 1j * table[:, 3]
    probe = table[:, 5] + 1j * table[:, 7]

    at_1ghz = int(np.argmin(np.abs(freq - 1e9)))
    side_admittance = 2 / probe[at_1ghz]
    return {
        "corner": corner.name,
        "channel": channel,
        "freq_hz": freq,
        "pad_response": pad,
        "pad_loss_db_1ghz": float(-20 * np.log10(2 * abs(pad[at_1ghz]))),
        "termination_ohm": float(probe[0].real / 2),
        "rx_term_ff": float(side_admittance.imag / (2 * np.pi * freq[at_1ghz]) * 1e15),
        "pad_cm_v": levels["pad_cm"],
        "term_cm_v": levels["term_cm"],
        "circuit_load_ff": CIRCUIT_LOAD_FF,
    }
