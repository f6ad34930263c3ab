# Current density: a diode's gate pad counted as its drain

## Failure

The stack's density pieces look a terminal up by its place and net. A replica is diode-connected, and the contact of each pair of its gates sits under the drain between them, at the same place and on the same net. The gate track's drops and joint were therefore counted with the replica's drain current (0.48 mA through one via2 cut for xrep2), although no DC flows into a gate.

## Fix

A MOS region's terminal names the side of its track, and only a track on that side takes its current. A test holds a two-finger diode to 1 mA in its drain's drop and nothing on its gate track.
