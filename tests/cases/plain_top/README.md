# Plain deck of the top cell

bramp_top.sp runs the top cell as an integrator would, without benches/harness.sp: the kit's models, the cells' schematic netlists, supplies, vref, vcal and pix from 1 kohm, a 20 MHz clock and static selects at code 959, trim 16 and az, cal_sel, cal_low and gain low. It runs an operating point and a 3 us transient at tt.

`bash tests/cases/plain_top/run.sh` writes the deck's header (the kit's tt models, the standard cells, spice/ and the kit's compiled models in a .spiceinit) into build/plain_top/floating and build/plain_top/initial, and runs `ngspice -b` in each, one after the other. The first has no initial level on the comparator's input gates. The second adds the harness's `.ic` at 1.6 V on both. Both runs take about 8 minutes in all on one core. CI does not run them.

Without the `.ic` the operating point and the transient both fail. With it the plain operating point still fails, because `.ic` acts on the transient only, and the transient runs. The Bramp datasheet, section Known limitations, records what was seen.
