* ------------------------------------------------------------------------------
* bandgap.spice   Top level of the buffered 1.2 V reference
* ------------------------------------------------------------------------------

.subckt bandgap vdd vss vref test trim4 trim3 trim2 trim1 trim0 test_en test_sel

* core, amplifier, start-up
xcore  vdd vss pgate x1 x2 a c amp_bias ibias  bandgap_core
xamp   vdd vss b a pgate amp_bias           core_amp
xstart vdd vss pgate                        startup

* matched resistors and PTAT gain trim
xtrim  vdd vss x1 x2 a b c vtap trim4 trim3 trim2 trim1 trim0  trim_ladder

* output and test access
xbuf   vdd vss vtap vref vref ibias         vref_buffer
xmux   vdd vss vref a test test_en test_sel test_mux

* estimated wire loads between blocks
cw_pgate    pgate    vss  8f
cw_x1       x1       vss  5f
cw_x2       x2       vss  5f
cw_a        a        vss  12f
cw_b        b        vss  5f
cw_c        c        vss  8f
cw_amp_bias amp_bias vss  4f
cw_ibias    ibias    vss  10f
cw_vtap     vtap     vss  10f
cw_vref     vref     vss  20f
cw_test     test     vss  20f

.ends bandgap
