* aru_channel without its pump, the other cells as bare pin lists
.subckt aru_integrator VINTREF INM SUM OUT RST IBIAS AVDD VSS
.ends aru_integrator

.subckt aru_comp INP INM CK COMP AVDD VSS
.ends aru_comp

.subckt aru_logic CK RSTN COMP PUMP PUMP_EN RECH_EN RECH_ENB RST DVDD VSS
.ends aru_logic

.subckt aru_pump IN VINTREF VPUMPHI VPUMPLO VTRIMHI PUMP_EN RECH_EN RECH_ENB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 AVDD VSS
.ends aru_pump

.subckt aru_channel IN PUMP CK RSTN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VINTREF VINTTH VPUMPHI VPUMPLO VTRIMHI IBIAS AVDD DVDD VSS
XINT VINTREF IN IN OUT RST IBIAS AVDD VSS aru_integrator
XCOMP OUT VINTTH CK COMP AVDD VSS aru_comp
XLOGIC CK RSTN COMP PUMP PUMP_EN RECH_EN RECH_ENB RST DVDD VSS aru_logic
.ends aru_channel
