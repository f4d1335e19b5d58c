"""Project constants fixed from the model"""

# Fixed by `make constants` (python3 -m oxwake.calibrate --fix-constants), model at ss_cold's
# best code 13: the baseband step is 84.29 mV at -42 dBm and the threshold below is reached at
# -45.14 dBm.

# Slicing threshold above vref (V), half the baseband step at -42 dBm
V_TH = 0.0421

# Pilot carrier level at the RF port (dBm), 3 dB above half count
PILOT_DBM = -42.1
