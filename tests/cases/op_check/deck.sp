* deck.sp   known-answer deck of the op check tests
* ============================================================================
.include $ROOT/tests/cases/op_check/operating_point.inc
.include whole_dac.inc
.include $ROOT/tests/cases/op_check/stimulus/deck.inc

Vdly   dly_source   vss {vddd*delay_on}
Rdly   dly_source   dly_on {source_ohm}

.csparam half_vdda = {vdd/2}

.control
save outp outn
tran 20p 100n
.endc
.end
