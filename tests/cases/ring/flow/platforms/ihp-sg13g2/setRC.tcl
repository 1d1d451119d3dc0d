set_layer_rc -layer Metal2 -resistance 2.53519E-03 -capacitance 1.69121E-04
