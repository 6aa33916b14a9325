Tall input fingers out of latch-up distance
===========================================

The rebiased OTA's input pair is drawn as 40/1 fingers, and the first drawing relied on the row's
tap strip along its top and the guard ring at its left. Magic's DRC reported LU.2 (n-diffusion
within 15 um of a p-tap) at the lower right of the pair, which was more than 15 um from both.

A contacted p+ tap column tied to vss now stands beside the pair on each side, so no point of the
pair is more than about 8 um from a tap.
