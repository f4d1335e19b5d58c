"""Project constants fixed from the model"""

# Slicing threshold above vref (V)
V_TH = 0.030

# Pilot carrier level at the RF port (dBm)
PILOT_DBM = -40.0
