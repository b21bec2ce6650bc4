* ============================================================================
* operating_point.inc   supplies, bias pins and source impedances
* ============================================================================

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------
* vctrl keeps this one value at every corner.
.param vctrl_volts = 2.0
.param iref_amps   = 16u
.param period      = 10n
.param edge        = 100p

* ----------------------------------------------------------------------------
* Source impedances and loads
* ----------------------------------------------------------------------------
.param source_ohm  = 50
.param ctrl_ohm    = 1k
.param iref_ohm    = 100Meg
.param iref_farad  = 1p
.param load_ohm    = 100
.param load_farad  = 2p

* ----------------------------------------------------------------------------
* Supplies and bias pins
* ----------------------------------------------------------------------------
Vvss   vss          0   0
Vvdda  vdda         vss {vdd}
Vvddd  vddd         vss {vddd}
Vctrl  vctrl_source vss {vctrl_volts}
Rctrl  vctrl_source vctrl {ctrl_ohm}
Iref   iref         vss {iref_amps}
Rref   iref         vss {iref_ohm}
Cref   iref         vss {iref_farad}
