# Test inputs

| file | what it holds | made by |
|---|---|---|
| logic_tt.json | block figures of the typical corner as the logic bench's closure reads them (band table, amplitudes, full-scale gm, pulse width, pump current and zones, preset, vmid) | `python3 benches/loop.py model` at tt writes `chip_figures.json` in its run folder; bands 14 and 15 were added from `benches/osc.py`'s band runs at tt, because the bench's sweep scales the table down to 0.7 |
| logic_ss.json | the same figures of the slow corner (0.665 V, 125 °C, passives +20%), for the logic bench's relocks on the slow bands | `chip_figures()` of `benches/loop.py` at ss, the block runs of the model bench |

In both files `boost_ratio` was then set by hand to 8.0, the ratio of the FLL's boost to its pump that the logic is designed for (the transistor pump measures about 4), and `release_lag_s` was added at 3e-10, a typical first lag of the divided edge after the counter's release. The corner runs set their own lags for the relocks.

The gain and pump targets in `rtl/obeliq_ctrl.sv` are generated from `logic_tt.json` by `python3 -m model.gain tests/cases/logic_tt.json --rtl rtl/obeliq_ctrl.sv`.
