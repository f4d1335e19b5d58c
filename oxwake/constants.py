"""Project constants"""

# Fixed by `make constants` (python3 -m oxwake.calibrate --fix-constants), chain model fed from
# the extracted core, with the detector as it listens for the threshold and as it calibrates for
# the pilot, under the kit's ngspice settings (spice/ngspice/.spiceinit). The threshold clears
# tt's zeros and ff_hot's ones at -43 dBm, 1 dB below the sensitivity row, each 4.79 sigma clear
# (ff_hot: 6.59 mV rms, 6.01 mV of threshold error, 76.61 mV of step). With it ss_cold's best
# code 13 reaches half count at -46.02 dBm with the centre-tap bypass closed.

# Slicing threshold above vref (V)
V_TH = 0.039

# Pilot carrier level at the RF port (dBm), 3 dB above half count
PILOT_DBM = -43.0

# Bounds on 3 sigma about the mean of 30 mismatch samples (mV), each held by its own row at this
# value on the bench that measures it: the comparator's offset and the listening bb_out - vref at
# ff_hot, where the threshold budget closes, and bb_out - vref after a baseline reset at tt, which
# the seeded calibrations draw
COMPARATOR_OFFSET_MV = 3.5
LISTEN_OFFSET_MV = 4.0
RESET_OFFSET_MV = 4.7

# Lowest and highest margin of the pilot over half count at the best code (dB), at each corner with
# the nominal coil, 0.3 dB either side of the model's margin (search.MARGIN_BAND_DB), each pair held
# by its pilot_margin row at these values. The balun search judges every network at the window
# depths of the whole band.
PILOT_MARGIN_DB = {"tt": (3.15, 3.75), "ss_cold": (2.75, 3.35), "ff_hot": (2.15, 2.75)}
