* missing_include.sp   a deck whose include does not exist
.include $ROOT/tests/cases/op_check/nothing_here.inc
Vvss vss 0 0
