# Wiring on the outputs of the drawn post-amplifier

## What failed

The first layout of tia_post that matched in netgen carried 16.0 fF of extracted wiring on outn and 15.3 fF on outp against the 15 fF budget of each output.

## Cause

Both output lines ran the full width of the ABBA row, 0.6 µm wide, so outp carried 16 µm of line that joins nothing and the two lines coupled by 3.4 fF along their length. With the source on the even stripes of every part, the outer stripe of each outer part was a drain next to the vss metal of the pair dummy.

## Fix

The outp line ends at the two inner parts, and both lines are 0.4 µm wide. The sources take the outer stripe of every part (the even stripes on the left, the odd ones on the right), so no drain faces a dummy and the two inner parts face each other with their outp drains. The extraction of the committed script by `signoff extract` gives 14.5 fF on outn and 12.8 fF on outp. On outn that is 5.3 fF to vss, 4.3 fF to tail, 3.1 fF to inp (the drain stripes beside the gates) and 1.8 fF to outp. outn carries 1.7 fF more than outp because its line spans both outer parts.

Moving the outn line to metal4 was tried and not taken (15.0 fF on outn).
