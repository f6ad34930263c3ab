# Layout: islands drawn over each other

## Failure

In the first drawing every row after the gain stages failed DRC with diffusion, contact and local interconnect
spacing errors (difftap.3, licon.2, li.3, ct.2 and more, over 2000 in all, from `signoff run
signoff/ligain_core.toml --only drc` on the working tree of 2026-12-22). The island function returned its right
edge through a variable that the gate contact loop had reused, so it returned the last gate contact's edge, and
the next island started inside the one before.

## Fix

The island's right edge has a name of its own. Islands now lie 0.27 um apart.
