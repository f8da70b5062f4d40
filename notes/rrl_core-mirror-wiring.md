# RRL core layout: mirrored devices with unmirrored wiring

The first drawn core placed CH3's halves, the input pair and the integrator's pairs as mirror images, but routed every net in one channel under its row and took every spine down the left side of the core.

## What failed

The extracted core did not come out as mirror images. int_p to ix_p read 49.0 fF against 10.4 fF for int_n to ix_n, ch3_n to xch3_g2_b 14.2 fF against 3.1 fF for ch3_p, ch3_p to in_p 21.4 fF against 12.7 fF for ch3_n to in_n, and int_n to vss 381 fF against 344 fF. 59 of 317 twin couplings differed by more than 10% and 1 fF (runs/review/rrl_core_pairs_before.txt).

## Cause

The channel router gave each net one track in order of first appearance, so a p net and its n twin had different neighbours. All spines sat on one side, so the nets of the right half ran further and past other spines. The Cint buses of the two sides left the array in different corridors and on different spine positions, next to different nets.

## Fix

layout/rrl_core.tcl now draws about one axis. Every row holds pairs, with the right device at the mirror place of the left one, and each channel is planned from the left half: a pin right of the axis stands for its twin at the mirror place, and the right half of every track is the mirror image of the left half. Nets of their own run across the axis. A p net and its twin that both appear in one half cross over at the axis on adjacent tracks, one with an m2 jog and the other hopping over it on m3. Spines come in mirrored pairs, and nets whose devices have no twin (bias, enable, CH3's gate drive, xcc) sit in rows of their own across the axis. The Cint array is dummy, A, B on the left and B, A, dummy on the right, with the right half flipped. Rint interleaves its two strings so that each segment faces the twin of its mirror image, and gm's middle degeneration segment sits on the axis with an m3 stub on its bottom end to match the drop from its top end.

Now 390 of 393 twin couplings match within 10% or 1 fF (runs/review/rrl_core_pairs_after.txt). The three that do not, and in_p's ground total, come from CH3's short switches, which both go to in_p in the schematic. ch3_p and ch3_n still see the same total from in_p and in_n (30.91 and 30.92 fF).
