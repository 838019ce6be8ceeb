# Offset loop saturation margins on the extracted loop

## What failed

Once the offset loop is simulated from its extraction, the dcshift bench can no longer read the loop's margins through instance probes such as @m.x1.xloop.xm6, because the extracted devices are renumbered. Every dcshift run would stop at every corner.

## Cause

Only the nets labelled in the loop's layout keep their names. The layout labels every net that leaves a row of devices (tail, mir, int, vref, ctl, the source nets s3 to s9, dsub, repn, repp, t1, t2, qn0, qp0, testb and the ports) on its metal3 column.

## Fix

The bench holds one reference finger of each loop device (same type, length and drawn finger width) at the loop's terminal voltages, copied from the labelled nets through controlled sources, as it already does for the core. Each reference device draws its current from those sources and is named after the device it stands for (xloop_xm6 for xm6), so the printed worst device reads as before (xloop.xm6). The bench prints every loop device's margin in each case.

On the schematic at tt the reference devices give the same margin as the instance probes for all 16 devices in all four cases (largest difference below the printed 0.01 mV). The table compares the schematic loop with the merged extraction, both with the extracted core (signoff sim of dcshift on signoff/pyrtia.toml, with and without --schematic). The two agree exactly, since a capacitance-only extraction with merged fingers leaves the operating point unchanged.

| corner | case | schematic, mV | extracted, mV | device |
|---|---|---|---|---|
| tt | no light | 345.5 | 345.5 | xloop.xm2 |
| tt | 100 and 20 uA | 297.8 | 297.8 | xloop.xm4 |
| tt | 20 and 100 uA | 294.3 | 294.3 | xloop.xm2 |
| tt | test mode | 347.3 | 347.3 | xloop.xm1 |
| ss_cold | no light | 137.8 | 137.8 | xloop.xm1 |
| ss_cold | 100 and 20 uA | 136.8 | 136.8 | xloop.xm1 |
| ss_cold | 20 and 100 uA | 83.3 | 83.3 | xloop.xm2 |
| ss_cold | test mode | 137.3 | 137.3 | xloop.xm1 |

The smallest margin at ss_cold was 81.6 mV in the sign-off run of 97edacc. Since then the schematic holds the drawn finger split (two fingers a side for the pair, the mirror and the replicas), which is the only change to the operating point.
