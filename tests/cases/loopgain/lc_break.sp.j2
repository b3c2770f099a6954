* Test deck: the integrator loop in the pump state opened at the OTA input by a large inductor and capacitor
* Used only by tests/test_integrator.py to check the Tian probe of the loop-gain bench by a second method.
.lib cornerMOShv.lib mos_{{ corner.process }}
.lib cornerCAP.lib cap_{{ corner.cap }}
.lib cornerRES.lib res_{{ corner.res }}
.temp {{ corner.temp }}
.options num_threads=1
.include aru_integrator.spice
.include aru_pump.spice
.param vdd={{ corner.vdd }}

XINT VINTREF INM SUM OUT 0 IBIAS AVDD 0 aru_integrator
XPUMP SUM VINTREF VPUMPHI VPUMPLO VTRIMHI AVDD 0 AVDD {{ trim_pins | join(' ') }} AVDD 0 aru_pump
VAVDD AVDD 0 {vdd}
VREF VINTREF 0 {{ references.VINTREF }}
VHI VPUMPHI 0 {{ references.VPUMPHI }}
VLO VPUMPLO 0 {{ references.VPUMPLO }}
VTH VTRIMHI 0 {{ references.VTRIMHI }}
IBIAS 0 IBIAS {{ bias_current }}
{% for pin in trim_pins -%}
V{{ pin }} {{ pin }} 0 {{ trim_levels[loop.index0] }}
{% endfor %}
CDET SUM 0 {{ detector }}
CLOAD OUT 0 {{ output_allowance }}
RDC OUT SUM {{ dc_path }}

* the break: closed at DC, open at every frequency of the sweep, and the input driven through the capacitor
LBREAK SUM INM 1e9
CBREAK INM DRIVE 1e9
VDRIVE DRIVE 0 DC 0 AC 1

.control
ac dec 40 1e3 1e9
let loop = -v(SUM)/v(INM)
wrdata lc_break.txt loop
.endc
.end
