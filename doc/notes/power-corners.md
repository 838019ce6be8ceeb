# Supply power at the fast corners

## What failed

The stretch row power_corners (receive-mode supply power at every corner, at most 27 mW) was missed at ff_hot with 33.6 mW, while the locked power row at tt was met with 21.3 mW. The supply current was 11.8 mA at tt and 17.0 mA at ff_hot.

## Cause

The post-amplifier and buffer tails copy the constant-gm reference, which carries 50 µA at tt, 31.7 µA at ss_cold and 74.4 µA at ff_hot, because its current goes as 1/(µ·R²) and both fall at ff_hot. The buffer tail alone carried 7.94 mA at tt and 11.85 mA at ff_hot, 70% of the supply current there. The transimpedance at ff_hot was 66.1 dBΩ, 6 dB above the specification's 60 dBΩ, so the buffer had gain to spare.

## Fix

The buffer tail is drawn with 110 fingers instead of 169, which gives 5.2 mA at tt. The pair keeps its 100 µm, so its gm falls by less than its current. Runs of `signoff sim` on the extracted core, one bench at one corner, before and after the change:

| figure | corner | before | after |
|---|---|---|---|
| power | tt | 21.3 mW | 16.4 mW |
| power | ff_cold | | 19.8 mW |
| power | ff_hot | 33.6 mW | 25.6 mW |
| transimpedance | tt | 68.1 dBΩ | 66.4 dBΩ |
| transimpedance | ff_hot | 66.1 dBΩ | 65.0 dBΩ |
| bandwidth | ss_hot | 863 MHz | 869 MHz |
| vertical eye | ss_cold | 96.4 % | 94.6 % |
| horizontal eye at 400 µA | ss_cold | 0.99 UI | 1.0 UI |
| open-loop offset σ | ff_hot | 2.41 µA | 2.40 µA |
| smallest loop margin (dcshift) | ss_cold | 123 mV | 82 mV |

The buffer output now sits about 0.13 V below vdd at tt instead of 0.2 V, so the offset loop's OTA input pair has less room, and the smallest saturation margin in the loop falls to 82 mV at ss_cold, still above the 50 mV rule.
