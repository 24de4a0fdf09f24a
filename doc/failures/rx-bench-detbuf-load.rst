Detector buffer's stand-in load was wired backwards
===================================================

The rx bench loads ``detbuf`` with a 6+6-fin inverter and 1 fF in place of the detector, retimer and window-flop gates. The inverter's drains were on the buffer's output and its gates on the floating node, so the buffer fought an inverter output instead of driving a gate. With the receiver deck's 1 Gohm shunts the output stopped switching and the bench failed with "output never follows its input" (tt, run build/h_rxpf/new2_tt). The inverter's gates are now on the buffer's output. ``detbuf_delay_ps`` at tt went from 10.77 ps to 12.53 ps (build/h_rxpf/old_rx_tt, build/h_rxpf/new7_tt, transistors).
