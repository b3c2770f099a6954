# A detector whose 1 uA full scale at a 16 MHz clock gives a packet that the pump switches cannot settle in one period

[process]
kit = "ihp-sg13g2"
nmos = "sg13_hv_nmos"
pmos = "sg13_hv_pmos"
capacitor = "cap_cmim"
resistor = "rppd"

[clock]
frequency = 16e6

[signal]
current_min = 4.7e-9
current_max = 1e-6
# the sensor collects electrons, so the current leaves pin IN
direction = "out"

[calibration]
reference_current = 4.7e-9

[frames]
lengths = [100e-6, 320e-6]

[detector]
capacitance_min = 0.1e-12
capacitance_max = 0.5e-12

[supply]
nominal = 3.3
minimum = 2.97
maximum = 3.63

[temperature]
minimum = -20
maximum = 85

[references]
names = ["VINTREF", "VINTTH", "VPUMPHI", "VPUMPLO", "VTRIMHI"]
bias_current = 1e-6
