# Loop: C1 and the phase at clock good

While preset is high the logic holds vctrl on vmid through the preset source, and C1 follows it. At 600 MHz on band 17 the loop locks 14.5 mV above vmid at tt, so after preset release C1 relaxes over that distance with R x C1 (0.55 us). The lock detector raises clock good after its lock count of cycles with neither late nor early, so the count decides how far along that relaxation clock good comes.

## The open item

The item `preset_level` in the open items rests on the whole deck at tt and 600 MHz (`python3 bench/loop.py --corner tt --rate 600 --method whole --tail 2.4e-6`, schematic). There the phase error was 0.33 ns at clock good (0.616 us), and C1 moved less than 0.1 mV in ten cycles only from about 2.45 us. That deck runs the logic with a bias wait of 8 cycles and a lock count of 16 cycles, where the product has 64 and 64, so its clock good comes early in the acquisition. Its figures describe the deck, not the product.

## Run

`python3 bench/preset_level.py` runs the logic in `rtl/` on Icarus around the loop model, with the logic bench's plant and the tt parameters of `tests/cases/plant_tt.json`. It starts at reset release, writes the rate, runs the band search to clock good and goes on for 500 reference cycles. It builds the plant once with the product's counts and once with the deck's, and runs each build twice. One run leaves fb where the search puts it at the PFD's first comparison, and the other places fb 0.627 ns early there, where the whole deck found it. The deck writes a band override, while these runs search, and every run ends on band 17. C1's rest is the mean of its last ten reference edges. All figures below come from the model, and the run takes about 6 s.

| Figure at 600 MHz | Product counts, fb from the search | Product counts, fb placed | Deck counts, fb from the search | Deck counts, fb placed |
|---|---|---|---|---|
| fb at the first comparison | +0.094 ns | -0.627 ns | -10.844 ns | -0.627 ns |
| Clock good after the first comparison | 1.620 us | 1.700 us | 1.260 us | 0.740 us |
| Phase error at clock good | +31.7 ps | +30.9 ps | +233.1 ps | +247.0 ps |
| C1 from rest at clock good | -0.517 mV | -0.505 mV | -3.809 mV | -4.036 mV |
| vctrl from rest at clock good | -0.169 mV | -0.165 mV | -1.233 mV | -1.305 mV |
| C1 within 0.1 mV of rest, after clock good | 0.760 us | 0.760 us | 1.700 us | 1.720 us |
| Phase error inside 25 ps, after clock good | 0.120 us | 0.100 us | 1.040 us | 1.060 us |

A positive phase error means fb is late. With the deck's counts the model gives 0.23 to 0.25 ns at clock good and C1 about 4 mV from rest, of the size of the deck's 0.33 ns. With fb placed as in the deck, C1 comes within 0.1 mV of rest 2.46 us after the first comparison with either count, so the lock count only moves clock good along the relaxation. With the product's count clock good comes 0.76 us before rest, with the phase error at 31 ps.

At 800 MHz the loop locks 10.1 mV below vmid on band 24 (`python3 bench/preset_level.py --rate 800 --place -0.593`, the whole deck's first comparison at that rate).

| Figure at 800 MHz | Product counts, fb from the search | Product counts, fb placed | Deck counts, fb placed |
|---|---|---|---|
| fb at the first comparison | -3.649 ns | -0.593 ns | -0.593 ns |
| Phase error at clock good | +3.5 ps | -32.2 ps | -255.0 ps |
| C1 from rest at clock good | -0.057 mV | +0.528 mV | +4.184 mV |
| C1 within 0.1 mV of rest, after clock good | 0.000 us | 0.780 us | 1.740 us |

The phase at the first comparison is wherever the ring stands after the search, so in the product it can take any value. At 600 MHz with the product's counts, placements from -10.844 to +9 ns gave -32.0 to +31.7 ps at clock good, C1 at most 0.52 mV from rest, rest at most 0.78 us after clock good and the phase inside 25 ps at most 0.12 us after clock good (`python3 bench/preset_level.py --counts product --place -10.844 --place -5 --place -2 --place -0.627 --place 2 --place 5 --place 9`). The model's PFD compares a late fb with its own reference edge at the first comparison, while the logic raises enable too late for an fb more than about 0.2 ns late (the open item `logic_enable_edge`). The late placements therefore show the model alone.

## Against the limits

The rows lock and lock_typical allow 25 ps, read over the last ten reference cycles of the run after C1 has come to rest, where the model gives 0.01 ps. No row reads the phase at clock good. With the product's counts the phase error at clock good is up to 32 ps in the model, 7 ps over the lock limit, and it stays inside 25 ps from six reference cycles after clock good. If you take clock good as lock within the lock row's 25 ps, the product can miss it for up to those six cycles at 600 and 800 MHz. Clock good came 11.3 to 12.2 us after reset release in the runs with the product's counts, inside the lock_time row's 20 us.

## What was and was not run

The model runs above were run at tt, at 600 and 800 MHz. No transistor deck was run with the product's counts, since the product's bias wait and band search put clock good more than 10 us after reset release. No other corner was run. The figures for the product's counts therefore come from the model alone, and the deck's 0.33 ns and 2.45 us come from the schematic.
