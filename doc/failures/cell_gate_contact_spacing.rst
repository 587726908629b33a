Gate contacts of the compact cell too close to P diffusion
==========================================================

The first drawing of the compact bit cell matched its schematic but failed DRC. We had kept every poly
contact 0.19 um from diffusion, which is the rule for N diffusion (licon.14). Next to P diffusion Magic asks
for 0.235 um (licon.9 with psdm.5a), because the P implant around the diffusion must also clear the contact.
Two places broke it: the gate contacts of the pull-ups, 0.19 um from their own diffusion, and the word line
gate contacts, at first 0.165 um and then 0.195 um from the substrate tap row, which counts as P diffusion.
The KLayout deck did not report either, so only Magic's full rules caught them.

We moved the far edge of the pull-up diffusion 0.045 um away from the gate contacts and narrowed the cell's
tap row from 0.40 to 0.32 um, so the word line gate contacts keep 0.235 um from it while they still keep
0.19 um from the read diffusion on the other side. The cell's height did not change.

``signoff run signoff/column.toml --only drc`` on the drawing before the fix reported licon.9 with psdm.5a at
every gate contact of the pull-ups and then of the word lines, and on the fixed drawing it passed in both
decks.
