# Test inputs

| file | what it holds | made by |
|---|---|---|
| logic_tt.json | block figures of the typical corner as the logic bench's closure reads them (band table, amplitudes, full-scale gm, pulse width, the pump's current at each scale code, boost, zones and idle leakage, the preset levels and preset resistance, vmid, the window and the timer, and the first divided-edge lag of 0.3 ns that the model bench gives its cold starts) | `python3 benches/model_bench.py` at tt writes `chip_figures.json` in its run folder; bands 14 and 15 were added from `benches/osc.py`'s band runs at tt, because the bench's sweep scales the table down to 0.7 |
| logic_ss.json | the same figures of the slow corner (0.665 V, 125 °C, passives +20%), for the logic bench's relocks on the slow bands | `python3 benches/model_bench.py` at ss, as for tt |
| logic_ss_passives_low.json | the same figures at the crossing ss_passives_low (ss, 0.665 V, 125 °C, passives -20%), where Tp and R1 are both short and one kick of the gm check does not always leave the near window at N = 12 | `benches/crossings.py` with `--bench model --crossing ss_passives_low` at commit cd4d595, the model bench's `chip_figures.json` |

logic_tt.json and logic_ss.json are the model bench's own output at commit 37c57c0 (the transistor pump's boost of 5.0 times its current included). That pump bench biased bn from its own resistor and diode. With bn from the bias block and the pump's mirrors at 40 nm, the model bench gives a pump of 5.72 µA a unit and zones of 147 and 803 ps at tt, against 5.86 µA and 145 and 773 ps in logic_tt.json, and 5.8 µA and 208 and 760 ps at ss, against 5.63 µA and 206 and 777 ps in logic_ss.json (CI at 5637ae9). The files keep the figures of 37c57c0, and so do the include and the RTL's pump targets generated from logic_tt.json (2% higher targets with the pump of 5637ae9); relock and cold start are judged by the model bench on each corner's own figures.

`lock_gain_ratio` in logic_tt.json is the loop gain at lock on the top level over the model's at each divide, printed by `make detector-gain CORNER=tt` at commit b6691d5 (lock_gain_ratio_12 to lock_gain_ratio_20). In logic_ss.json it is the same ratio from the model bench at ss at commit b6691d5 (its lines "loop gain at lock"), and logic_ss_passives_low.json carries the ss figures, because the crossing was not run again.

The gain and pump targets in `rtl/obeliq_ctrl.sv` are generated from `logic_tt.json` by `python3 -m model.gain tests/cases/logic_tt.json --rtl rtl/obeliq_ctrl.sv`.

The two signs ``quadrature_sign`` and ``near_quadrature_sign`` were added to the three logic files from the osc bench at tt (the loop holds the falling crossing of I, where the Q difference is -0.264 V, and the band runs give -0.25 to -0.35 V there over every band) and the window bench at tt and ss (``near_quadrature_sign = -1``), run on the tree whose window takes ``near`` with the held Q difference negative. The model bench writes both into ``chip_figures.json`` at every corner.
