# Model: tuning tables away from the corner's temperature

The model bench reads the oscillator's tuning table at -40, 27 and 125 C at each corner, nine Vctrl points from 0.15 to 1.05 V over all 32 bands. These nine decks were the largest single share of the model bench's CPU, about 4.4 min each.

Every band must be read at two temperatures only. At 27 C the logic's drift ramps calibrate, with a band search that visits codes far from the rate's band (code 8 on the way to 600 MHz at ff). At the corner's own temperature the lock rows run the same search at every rate. At the remaining temperatures the rows read only the bands of the loop in lock: the bandwidth and phase margin rows take each serving band's lock point there, and the drift ramps run from the band that the search found at 27 C, stepping one band or two in track mode.

The model bench therefore runs the tables at 27 C and at the corner's own temperature first. From them it takes every band that serves one of the four rates over 0.45 to 0.75 V, adds three bands either side, and reads only those at the other temperatures. The model's parameters hold the bands left out as NaN (null in `parameters.json`). `model.frequency` and the logic bench's plant fail and name the band when a call needs a band at a temperature where it was not read, so a ramp that stepped further would void its row instead of reading another band.

In `signoff sim signoff/canlume.toml model --corner ss` (extracted pump) bands 19 to 31 served a rate, the table at -40 C read bands 16 to 31 in 140 s of CPU against 193 s and 198 s for the whole tables at 125 and 27 C, and the rows came out as in the last CI run: bandwidth 1.508 to 1.778 MHz, phase margin 54.79 deg, lock time 12.22 us, no loss in track or hold mode and one band step in track mode.

In the clean-clone CI run of commit a1c6735 the model bench's nine tables took 10.1 min of CPU at tt, 9.7 min at ss and 13.8 min at ff. The other temperatures read bands 12 to 30 at tt, 16 to 31 at ss and 3 to 28 at ff, where bands 6 to 25 serve a rate, so the table at 125 C saves little at ff.
