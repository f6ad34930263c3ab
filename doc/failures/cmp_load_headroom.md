# Comparator loads out of headroom

The first comparator used pfet_01v8 diode loads (w 10, l 4) at 20 uA a side. They needed about 1.5 V of source-gate voltage, so the load nodes sat near 0.3 V, the input pair ran in triode, and the offset sweep gave a meaningless 290 mV sigma. The pfet_01v8 device needs far more gate drive at long lengths than its threshold suggests (1.1 V at w 40, l 1 and 20 uA). The loads are now pfet_01v8_lvt, which leave 0.4 V or more across the pair at every corner.
