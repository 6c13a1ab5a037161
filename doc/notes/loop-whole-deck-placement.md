# Whole deck: where the loop closes

The whole deck at tt runs the logic from reset release. The logic holds preset, with the ring on band 16 and vctrl on vmid, through its bias wait, steps the band to the override one reference edge before it releases preset, and the PFD first compares on the edge after the release. Where fb stands at that comparison depends on how far the ring on band 16 happened to run, so the loop closed anywhere within half a reference period of lock. From there the acquisition left C1 millivolts from its end, and its relaxation with R x C1 set the deck's length.

## Placement of the reference

Until preset falls, the reference reaches only the PFD, which is disabled, and the logic. Shifting the reference and the logic's clock together by d therefore shifts the band step and the release by d, while the ring runs on. The phase of fb at the first comparison then moves by -d f_old / f_new, with f_old and f_new the ring's frequencies just before and after the band step. One pre-run with the logic to the first comparison (`placement`, 0.24 us at tt) gives the phase and both frequencies, and the deck's reference is shifted by the least positive d that puts fb at a set phase there. The loop must then pull in that phase error, as it must after a real release.

The first run at tt (schematic, 900 MHz) found fb 6.208 ns late, the ring at 574.6 MHz on band 16 and 897.7 MHz on band 26, and shifted the reference by 8.918 ns. A second pre-run on the shifted reference found fb 0.203 ns late, so the prediction missed by 0.30 ns, which the frequency after the band step explains: read over the 40 ns before the first comparison it is 901.1 MHz, since the ring is still settling from the bank switch. The deck prints the phase that it really starts from (`start_error_ns`).

## C1 at the start

With the reference placed, the first deck at tt still did not come to rest in 1.2 us after the release. C1 started at the Vctrl that the tuning table gives for 900 MHz (603.8 mV), relaxed to 602.7 mV by the release, and was still falling by 0.04 mV in ten cycles at 1.38 us towards about 599.3 mV, where the loop locks. In the product, preset lasts through a 64-cycle bias wait and the band search, 8.5 us at least, so C1 is on the level at which preset holds vctrl when the loop closes. The deck shortens the bias wait to 8 cycles, so it now starts C1 and vctrl on that level, which the placement pre-run reads before the release (599.7 mV at tt).

## The first comparison with fb late

The second deck placed fb 0.5 ns late, and the deck found it 0.600 ns late at the first comparison, 0.4 ns from the pre-run's prediction, because the pre-run had started vctrl and C1 on the tuning table's Vctrl and the ring's start follows the operating point. After the release vctrl fell by 80 mV and C1 by 9 mV, about the charge of a 13 ns down pulse, fb went 3 ns late and clock good rose only at 0.901 us. The logic raised enable just after a rising reference edge, 0.1 to 0.2 ns after it in the deck, so an fb edge 0.6 ns after that reference edge reached a PFD that was already enabled and was compared with the next reference edge, 19.4 ns later. The deck then placed fb 0.5 ns early, on the side that this logic handled.

The logic then raised enable on the falling reference edge (note "Logic: the PFD's enable at the loop's release"), and the deck placed fb 1 ns late, on the side that the old logic got wrong. It started vctrl on the tuning table's Vctrl in both the pre-run and the deck, with C1 alone on the level at which preset holds vctrl. In a run of the whole deck at tt on the schematic pump (`python3 bench/loop.py --corner tt --method whole`), fb was 0.937 ns late at the first comparison, the first pulse went up, clock good rose at 0.756 us and C1 came to rest at 1.075 us. The deck ended at 1.2905 us after 1698 s of CPU.

Last, the logic moved enable to the falling edge after preset falls, so the first comparison pumps. The deck now places fb 0.2 ns late and starts C1 where it rests under preset (note "Whole deck: the release with preset before enable").
