"""Maximum-achievable-gain sizing of the ligain RF chain.

The method follows "A 210-GHz amplifier in 40-nm digital CMOS technology", Sections II and III: a unilateral
device model fitted from two-port runs, its maximum achievable gain less the loss of lossy matching networks,
and DC-coupled stages with Vgs equal to Vds.
"""
