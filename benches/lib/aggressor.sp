* ---------------------------------------------------------------------------
* aggressor.sp   Sixteen inverters switching on the detector's rails
* ---------------------------------------------------------------------------
* The bench names the detector's local rails vin and 0 and the board's ground
* board, and refers VREG and VREF_DROOP to board. Taking the local ground as
* node 0 keeps the trim pins of benches/lib/trim.sp on the local rails.

* board supply and the package to the local rails
Vboard   board_vin    board        {vdd}
Lvin     board_vin    vin_package  1n
Rvin     vin_package  vin          1
Lvss     board        vss_package  1n
Rvss     vss_package  0            1
Cgrid    vin          0            20p

* 100 MHz clock between the board's rails through 1 Ohm, first edge at 1 ns
* The toggle window of benches/lib/toggles.sp starts at the same edge.
Vclock   clock_board  board  PULSE(0 {vdd} 1n 50p 50p 4.95n 10n)
Rclock   clock_board  clock  1

* drivers, each loaded with 20 fF
Xdriver1  clock 0 0 vin vin load1  sky130_fd_sc_hd__inv_4
Cdriver1   load1  0 20f
Xdriver2  clock 0 0 vin vin load2  sky130_fd_sc_hd__inv_4
Cdriver2   load2  0 20f
Xdriver3  clock 0 0 vin vin load3  sky130_fd_sc_hd__inv_4
Cdriver3   load3  0 20f
Xdriver4  clock 0 0 vin vin load4  sky130_fd_sc_hd__inv_4
Cdriver4   load4  0 20f
Xdriver5  clock 0 0 vin vin load5  sky130_fd_sc_hd__inv_4
Cdriver5   load5  0 20f
Xdriver6  clock 0 0 vin vin load6  sky130_fd_sc_hd__inv_4
Cdriver6   load6  0 20f
Xdriver7  clock 0 0 vin vin load7  sky130_fd_sc_hd__inv_4
Cdriver7   load7  0 20f
Xdriver8  clock 0 0 vin vin load8  sky130_fd_sc_hd__inv_4
Cdriver8   load8  0 20f
Xdriver9  clock 0 0 vin vin load9  sky130_fd_sc_hd__inv_4
Cdriver9   load9  0 20f
Xdriver10 clock 0 0 vin vin load10 sky130_fd_sc_hd__inv_4
Cdriver10  load10 0 20f
Xdriver11 clock 0 0 vin vin load11 sky130_fd_sc_hd__inv_4
Cdriver11  load11 0 20f
Xdriver12 clock 0 0 vin vin load12 sky130_fd_sc_hd__inv_4
Cdriver12  load12 0 20f
Xdriver13 clock 0 0 vin vin load13 sky130_fd_sc_hd__inv_4
Cdriver13  load13 0 20f
Xdriver14 clock 0 0 vin vin load14 sky130_fd_sc_hd__inv_4
Cdriver14  load14 0 20f
Xdriver15 clock 0 0 vin vin load15 sky130_fd_sc_hd__inv_4
Cdriver15  load15 0 20f
Xdriver16 clock 0 0 vin vin load16 sky130_fd_sc_hd__inv_4
Cdriver16  load16 0 20f
