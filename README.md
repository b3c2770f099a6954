# aruslope

aruslope turns a detector group's specification into a sized, trimmed and laid-out current-input channel for direct-conversion X-ray sensors, on the IHP SG13G2 3.3 V devices (sg13_hv_nmos, sg13_hv_pmos, cap_cmim, rppd). The channel is the charge-balancing integrator of the counting-and-integrating pixel (*Counting and Integrating Microelectronics Development for Direct Conversion X-ray Imaging*, section 4.3). The cells built through the whole flow are the packet pump `aru_pump` with its 5-bit binary trim, the OTA `aru_ota`, the integrator `aru_integrator`, the comparator `aru_comp`, the pump logic `aru_logic`, and the whole channel `aru_channel` that joins them (`doc/channel.rst`), whose start-up from reset and recovery from overload have their own benches (`doc/startup.rst`). The counters outside the channel and the gain and offset calibration are modelled in Python by `aruslope.readout` and `aruslope.calibration` (`doc/calibration.rst`).

## Set-up

The main job, which builds everything from `specs/cix_channel.toml` into `build/`:

    make

The tests and the sign-off run:

    make check

Both create the Python environment in `.venv` on first use. `make check` runs the unit tests, then `signoff run signoff/channel.toml`, and prints the open items of `signoff/pending`.

## What the project needs

| tool | used for |
|---|---|
| Python 3.11 with numpy, scipy, jinja2, klayout, matplotlib and pytest (installed into `.venv` from PyPI) | the tool itself, its plots and its tests |
| ngspice 45 | the benches |
| the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`) | models, PCells, DRC and LVS decks |
| `signoff` | the sign-off: DRC, LVS, extraction and the benches on the extracted netlists at every corner |

Every Python package named above is served by PyPI, so no substitute was needed.

Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. While rows of `signoff/pending` stay open, the verdict is `SIGNOFF OPEN`, and no release is cut.

## Layout of the repository

| path | contents |
|---|---|
| `specs/cix_channel.toml` | the detector group's inputs |
| `aruslope/` | the tool's shared base: the specification reader (`spec`), the kit's corners, models and PCells (`kit`, `pcells`), the gm/ID tables (`gmid`), the netlist writer (`netlist`), the waveform reader (`waveforms`), the processor time (`cputime`), the readout model (`readout`), the calibration (`calibration`) and the command line (`cli`) |
| `aruslope/sizing/` | step 2, the sizing: one module per cell (`pump`, `integrator` with the network solver `loop`, `comparator`, `logic`, on the gate delay model `timing`), the channel-level predictions (`transfer`, `startup` with the follower model `follower`, `overload`, `area`), and `channel`, which runs them in order into `build/sizing.json` |
| `aruslope/benches/` | step 3, the benches: one module per bench that builds its deck's values and reads its figures (`packet`, `loopgain`, `comparator`, `logic`, and the channel's `transfer`, `startup` and `overload`, which are commands that signoff runs at each corner) |
| `aruslope/layout/` | step 4, the layout generators of every cell, the router and the symmetry check |
| `aruslope/templates/` | Jinja2 templates: the gm/ID sweep deck, the cell netlists in `cells/` and the bench decks in `benches/` |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `tests/` | unit tests, test inputs in `tests/cases/`, planted faults in `tests/faults/`, and the listed misses |
| `doc/` | design notes, the design review table and measured run times |

The build steps are `python -m aruslope gmid`, `sizing`, `netlist`, `benches` and `layout`, each reading the previous step's output from `build/`. A step imports only the shared base and the steps below it (`tests/test_imports.py` reads every import and holds the package free of import circles). The first sweeps the hv devices into gm/ID tables at every corner (`doc/gmid.rst`), from which the sizing takes the switch conductances of the pump, the OTA's operating point, and the currents and capacitances of the comparator and the logic gates (`doc/comparator.rst`, `doc/logic.rst`). Once they are built, `.venv/bin/python -m aruslope gmid-max` prints the largest gm/ID of the hv PMOS at 1 uA per device at tt and `ss_hot`.
