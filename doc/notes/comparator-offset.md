# Comparator offset three times its budget

## What failed

The first working comparator had a 20 µm² input pair, a tail of W = 1 µm at L = 0.15 µm, latch NMOS of W = 2 µm at L = 0.15 µm and cross-switch PMOS of W = 4 µm. Over 30 mismatch samples its input offset had σ = 4.28 mV at tt and 4.97 mV at ff_hot, so 3σ reached 15.2 mV against the 6 mV budget. The budget keeps both search orders of the self-test inside codes 1 to 14 at ff_hot, where 1 LSB is 2.5 mV.

## Cause

The input pair was not the main term. A 10 mV shift on one gate, applied through a series source at tt, moved the offset as follows.

| device | offset per 10 mV, first sizing | offset per 10 mV, final sizing |
|---|---|---|
| input pair device | 8.9 mV | 9.7 mV |
| latch NMOS | 2.1 mV | 2.0 mV |
| cross-switch PMOS | 0.95 mV | 0.26 mV |
| latch PMOS, precharge, output inverters | below 0.1 mV | not rerun |

The tail integrated for only 130 ps, so the pre-amplifying gain ahead of the latch was about 5. The small latch NMOS carry the kit's short-device mismatch factor of 1.8, which gives σ(V_T) of 11 mV each, and that reached the input as about 2.4 mV per device. The cross-switch converts the common-mode kickback into a differential error through its own mismatch, about 1.7 mV σ for each switch in the path. These three terms add up to the 4.3 mV seen.

## Fix

The tail is now W = 1 µm at L = 0.5 µm, so the pair integrates for about 370 ps at tt with a larger gm/I_D. The latch NMOS are W = 8 µm, which brings their σ(V_T) to 4.5 mV. The cross-switch PMOS are W = 8 µm. A longer latch channel was tried and made matters worse, because the latch then needs more of the pre-amplified signal to overcome its own mismatch (0.41 of the gate shift at L = 0.25 µm). The input pair stays at 20 µm² each, twice the first estimate, since the latch still adds about 1.3 mV σ.

The weak tail also slows the decision. From the falling clock edge to q it takes 1.0 ns at ff_cold and 2.6 ns at ss_hot, which leaves more than 2 ns before the sequencer samples q.

## Result

The comparator bench was run on 30 schematic mismatch samples with signoff's fixed seeds at tt and ff_hot.

| corner | σ | 3σ about the mean | 3σ in LSB |
|---|---|---|---|
| tt | 1.85 mV | 5.60 mV | 1.27 |
| ff_hot | 1.79 mV | 5.39 mV | 2.16 |

The 6 mV budget is met with little margin. The residual after averaging the two swap orders has σ of 0.15 mV at tt, so the self-test mean carries almost none of the comparator offset.
