# Start-up with supply ramps between 1 and 10 us

The project row `startup_peak_2us_ramp` holds the start-up peak with vdd ramped in 2 us (Ib with
vdd) to the 660 mV of the locked start-up rows. The loop can follow a supply that rises at up to
about 0.25 V/us: to lift the gate with vdd the mirror must push Cc * dV/dt through Cc, and the
output stands that current over g_m1 above its final value. The start clamp's release timer
(0.5 to 0.9 us) starts when the replica leg is biased, early in a ramp, so for ramps of about 1.5 to
5 us it can run out while the supply still rises faster than that. The 1 us ramp (rows
`startup_peak_fast_ramp`, `startup_settle_fast_ramp`) ends before the timer does, and the locked
10 us ramp rises slowly enough.

The figures below are from scratch runs, recorded here with the netlist each used. "Extracted"
means the core's extraction with a device size edited in the netlist, "schematic" the core's
schematic files with the change. The scratch decks were the project's start-up, wake-up, line step
and dropout benches run directly in ngspice at the five corners.

| # | Change | Result | Kept |
|---|---|---|---|
| 1 | Timer alone, MS widened from 2 to 4 um (extracted) | 1 us ramp 602 to 605 mV at every corner (2 um gave 657.8 mV at ss_hot). 2 us ramp 706.8 mV at ss_hot; 3 and 5 us ramps 642 to 653 mV at every corner but ss_cold | yes |
| 2 | Supply-ramp detector: a 10/5 um NMOS capacitor from vdd into a diode, its current mirrored four times out of the timer node, and a keeper on that node (schematic) | Ramps held at four corners; at ff_hot the capacitor's gate leakage, mirrored, outweighed the timer current and the start-up stopped with the clamp half on and the output at 12 mV. Gate leakage over gate capacitance is about 0.2 V/us at ff_hot, the ramp rate the detector must see | no |
| 3 | The same detector on a 0.38 pF MIM, mirrored eight times, keeper 0.15/1 um, MTN 0.3/4 um (schematic, then drawn and extracted at commit 1240b36) | Schematic: ramps of 0.5, 1, 2, 3, 5 and 10 us peak at 602 to 605 mV (code 10000) and at most 626 mV (code 11111) at every corner; line step and wake-up unchanged. Extracted, whole run at 1240b36: at ss_cold the keeper's latch left ngspice without an operating point. The op bench fell back to a clamped state (vout 4.2 mV), load regulation read 119.7 V/A, the load step and ringing runs failed, and the dropout and line regulation sweeps ran past 30 minutes. Nodesets on the clamp's nodes brought the operating point back but not the dc sweeps | no |
| 4 | No keeper; the MIM drives the diode that MKH mirrors, so a rising supply starves the timer current instead of sinking the timer node (schematic) | 1 to 3 us ramps at most 626 mV, but the 5 us ramp peaked at 662.7 mV at ff_hot (code 11111), and the wake-up grew to 4.04 us at ss_cold, 5 mA, because after power-down the diode node needs its swing over the ramp threshold, about 2 to 4 us, to bias | no |

The design keeps attempt 1. The row stays open in `signoff/pending` with the figure of the last
whole run.
