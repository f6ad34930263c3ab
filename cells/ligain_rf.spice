* ligain_rf
.include ligain_ind.spice
.include ligain_rfnet.spice

* The coils stay lumped models around the drawn network of capacitors and resistors.
.subckt ligain_rf rfin rfout rail g1 d1 d2 vss_rf
xnet rfin rfout rail railg g1 d1 d2 vss_rf ligain_rfnet
xlin railg g1 ligain_ind ind=7.15n
xl1 rail d1 ligain_ind ind=8.70n
xl2 rail d2 ligain_ind ind=5.00n
.ends ligain_rf
