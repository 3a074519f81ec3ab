# Buffer output stage current

The buffer drew 165.3 uA at typical (buffer bench, idd_buffer_ua), of which the class-A source MP7 carried 70 uA. The channel needs about 20 uA more for the integrator, so the output stage was cut.

A plain class-A stage at 30 uA (MP7 W 24, MN6 scaled to keep x near vpre) left 35 to 44 degrees of phase margin with the old nulling device. A nulling device of W 2.5 restored 64 to 79 degrees, but no read settled within 45 ns. MP7 then delivered only 30 uA minus the Miller current, so a rising read crept up at about 3 mV/ns (schematic, exploratory buffer runs).

The output stage is now class AB. A MIM (CB, about 0.8 pF) couples x to the gate of MP7 (pg), so MP7 adds to the transconductance of MN6 during a read and pulls harder on a rising step. Every precharge resets pg to vbp through an lvt switch while x is tied to the output at vpre, and a long nfet (about 1 MOhm) gives pg its operating point between reads, at power-up and in the AC copies of the buffer bench. MP7 is W 24 (30 uA at rest) and MN6 is W 20, at half the density of its replica MN6R, for its gm.

Two further changes were needed for the settling:
- The nulling device now runs at about 0.2 V of overdrive (MZD W 0.42 L 1) with MNZ at W 2.6. At the old overdrive of about 0.1 V, MNZ left its linear region while CC slewed, and the node between MNZ and CC took 20 ns to return.
- An lvt switch (MNPZ) ties that node to x during precharge. Through the higher nulling resistance, CC otherwise kept up to 0.25 V of the previous read, and rising reads settled in 36 to 42 ns at typical.

Results on the buffer bench (signoff sim, schematic), with CC at W 21:

| corner | settle_ns | pm_deg | read_memory_mv | idd_buffer_ua |
|---|---|---|---|---|
| tt | 29.85 | 65.9 | 0.09 | 129.9 |
| slow | 35.51 | 70.3 | 0.04 | 110.0 |
| fast | 30.37 | 60.9 | 0.11 | 144.5 |
| ss_cold | 31.02 | 66.2 | 0.07 | 109.8 |
| ff_hot_low | 31.16 | 60.6 | 0.15 | 135.1 |
| ss_passives_low | 29.02 | 61.5 | 0.04 | 109.6 |
| ff_passives_high | 37.77 | 70.3 | 0.11 | 144.9 |

The old buffer gave 33.6 ns at slow, 35.8 ns at ss_cold and 38.3 ns at ff_passives_high on the same bench. The DC error over 0.25 to 0.85 V at slow is 0.016 mV (review bench buffer_dc), and the channel bench reads 290.1 uA at typical against 329.4 uA before.

Two items remain open. The cut is 35.4 uA, short of the 40 uA asked for. MP7 at W 22 saved 2.5 uA more but left 57.5 degrees at ff_hot_low, and a smaller vcas diode current cost 7 to 10 degrees at fast and ff_hot_low. The falling read at slow (35.5 ns) and at ff_passives_high (37.8 ns) is still over the 34 ns design goal, though within the 40 ns limit. At both corners the output slews at the folding current over the larger CC and then settles at 29 to 32 MHz. The capacitor corners move the crossover from 29 to 38 MHz, so a smaller CC gains at ff_passives_high what it loses in phase margin at ss_passives_low.
