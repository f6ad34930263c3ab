# Supply ripple through the shared ground

With one vss for the gain stages, the decoupling and the bias blocks, a ripple on the supply source behind its bond wire reached rfout only 2.1 to 4.1 dB down across 2.4 to 2.5 GHz (supply_ripple at tt, slow and fast, code 16, schematic, with vss_rf joined to vss). The supply decoupling's ripple current returns through the 0.2 nH package ground, which is about 3 ohm at 2.45 GHz, and the gain stages' sources sit on that ground, so the bounce is amplified like an input. The rail itself rejects the supply well below the band (54 dB at 10 kHz, 35 dB at 1 MHz, at least 15.6 dB at every frequency up to 100 MHz, worst near 30 MHz).

The gain stages, their replicas and the gate-bias filter's capacitor now return to a ground pin of their own, vss_rf, with its own 0.2 nH and 0.05 ohm in every bench. The decoupling, the DAC, the amplifiers and the logic stay on vss. The same bench then reads -32.9 to -37.5 dB on the schematic, against the -20 dB of the supply_ripple row. The rail seen from vss_rf now carries the ripple at about -14 dB in the band, because the rail's decoupling returns to vss, but the tanks hang between the rail and the stages and the gain does not see it.
