# Settling run: the step taken at rest

The agreement rows were decided by a figure read after the step. The model's C1 started at the run's offset from its own end value, the mean of the run's last ten cycles, 1.6 us after the step, and the model's overshoot moves by 39 ps for each millivolt of that offset. The whole deck at tt was also stepped 62 ps from its static phase, with C1 1.21 mV from its end.

## Method

The step response now comes from the settling run at every corner, tt included. Before the step, C1 (read 2 ns ahead of each reference edge) is fitted from 0.3 us to the step with `measure.loop.relaxation_fit`, an end value plus one exponential with the time constant R x C1 from the corner's filter bench. The bench prints the distance of C1 from that end value at the step (`rest_residual_mv`) and the rms misfit (`rest_misfit_mv`), and fails when the distance is 0.1 mV or more. The model starts on its own lock for the band and rate, with C1 moved by that distance, vctrl - C1 as the run had it 1 ns before the step and the run's own phase at the last edge before the step. Nothing from after the step and nothing from the pre-runs reaches the model.

## Step at 0.8 us

The first runs kept the step at 0.8 us (`python3 bench/loop.py --corner CORNER --method split` at tt, and the whole bench at ss and ff, schematic):

| Figure | tt | ss | ff |
|---|---|---|---|
| C1 from its fitted end at the step | -0.055 mV | -0.085 mV | -0.022 mV |
| Misfit of the fit, rms | 0.0006 mV | 0.0006 mV | 0.0005 mV |
| Overshoot, run and model | 114.7 and 114.4 ps | 110.0 and 109.3 ps | 124.6 and 124.6 ps |
| Settling to 20 ps, run and model | 991 and 973 ns | 1069 and 1054 ns | 887 and 883 ns |
| peak_error_pct | 0.2 | 0.6 | 0.0 |
| settle_error_pct | 1.8 | 1.4 | 0.5 |

The ss run was 0.085 mV from rest against the 0.1 mV allowed. R x C1 is 0.68 us at ss, where rppd and cap_cmim are at wcs, so the run started about 0.27 mV from its end. The pre-runs set Vctrl with the PFD disabled, and the loop in lock settles a little away from that value. The step moved to 1.2 us at every corner, which leaves about 0.05 mV at ss and costs about 25 s of CPU a corner in the settling run, whose oscillator and dividers are behavioural.
