# Trim code missing from the operating point

With enable high and test_en low, an operating point and the .sp analysis saw code 00000 on c4 to c0 instead of the trim pins. d_cosim sets its outputs to zero when it is created and only advances the Icarus simulation on accepted transient steps, so the combinational mux of ligain_ctrl is never evaluated at time zero. The code mux and the tst gate are therefore repeated in kit cells (sky130_fd_sc_hd__mux2_4 and and2_4) inside ligain_logic. They give the same result as the RTL in every mode, and they let a DC operating point or .sp analysis see the trim pins. The result pins (trim_code, done) still read zero in an operating point, which is their reset value.
