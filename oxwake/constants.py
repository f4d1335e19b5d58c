"""Project constants fixed from the model"""

# Fixed by `make constants` (python3 -m oxwake.calibrate --fix-constants), chain model at ss_cold's
# best code 13: the baseband step is 82.35 mV at -42 dBm, and with the threshold below that code
# reaches half count at -43.88 dBm.

# Slicing threshold above vref (V), half the baseband step at -42 dBm
V_TH = 0.0412

# Pilot carrier level at the RF port (dBm), 3 dB above half count
PILOT_DBM = -40.9

# 3-sigma listening offset of bb_out from vref at tt (mV). This is a placeholder until the listen
# bench's 30-sample run at tt gives the figure.
LISTEN_OFFSET_MV = 5.0
