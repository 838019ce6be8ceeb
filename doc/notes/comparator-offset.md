# Comparator offset three times its budget

## What failed

The first working comparator had a 10 µm² input pair (W = 20 µm, L = 0.5 µm), a tail of W = 1 µm at L = 0.15 µm, latch NMOS of W = 2 µm at L = 0.15 µm and cross-switch PMOS of W = 4 µm. Over 30 mismatch samples its input offset had σ = 4.28 mV at tt and 4.97 mV at ff_hot, so 3σ reached 15.2 mV against the 6 mV budget. The budget keeps both search orders of the self-test inside codes 1 to 14 at ff_hot, where 1 LSB is 2.5 mV.

## Cause

The input pair was not the main term. A 10 mV shift on one gate, applied through a series source at tt, moved the offset as follows.

| device | offset per 10 mV, first sizing | offset per 10 mV, final sizing |
|---|---|---|
| input pair device | 8.9 mV | 9.9 mV |
| latch NMOS | 2.1 mV | 1.4 mV |
| cross-switch PMOS | 0.95 mV | 0.13 mV |
| latch PMOS, precharge, output inverters | below 0.1 mV | not rerun |

The tail integrated for only 130 ps, so the pre-amplifying gain ahead of the latch was about 5. The small latch NMOS carry the kit's short-device mismatch factor of 1.8, which gives σ(V_T) of 11 mV each, and that reached the input as about 2.4 mV per device. The cross-switch converts the common-mode kickback into a differential error through its own mismatch, about 1.7 mV σ for each switch in the path. These three terms add up to the 4.3 mV seen.

## Fix

The tail is now W = 1 µm at L = 0.5 µm, so the pair integrates for about 460 ps at tt. The input pair is W = 80 µm at L = 0.25 µm in 16 fingers. That is 20 µm² each, twice the first estimate, and its lower current density gives a higher gm/I_D, which divides the latch mismatch further. The latch NMOS are W = 8 µm, which brings their σ(V_T) to 4.5 mV. The cross-switch PMOS are W = 16 µm.

Two other changes were tried and not kept. A longer latch channel made matters worse, because the latch then needs more of the pre-amplified signal to overcome its own mismatch (0.41 of the gate shift at L = 0.25 µm). A 30 µm² pair or a weaker tail lowered the offset a little more but put the decision past 3.2 ns at ss_hot.

The weak tail slows the decision. From the falling clock edge to q it takes 1.1 ns at ff_cold and 3.0 ns at ss_hot, which leaves about 2 ns before the sequencer samples q on the next rising edge.

## Result

The comparator bench was run on 30 schematic mismatch samples with signoff's fixed seeds at every corner. The LSB column of these runs used a planned 1.25 kΩ of chain transimpedance at the fast corners and 2.2 kΩ at the others. The bench now uses 1.60 kΩ at 1.98 V, the ac bench's figure at ff_hot, and the sign-off run gives 4.69 mV at ff_hot, or 1.47 LSB.

| corner | σ | 3σ about the mean | 3σ in LSB |
|---|---|---|---|
| tt | 1.56 mV | 4.69 mV | 1.07 |
| ss_cold | 1.55 mV | 4.64 mV | 1.05 |
| ss_hot | 1.70 mV | 5.13 mV | 1.17 |
| ff_cold | 1.42 mV | 4.29 mV | 1.72 |
| ff_hot | 1.56 mV | 4.69 mV | 1.88 |

The residual after averaging the two swap orders has σ below 0.11 mV at every corner, so the self-test mean carries almost none of the comparator offset.
