# The corner table: chargesheet corner name -> the kit's Liberty corner, the
# FET section of libs.tech/combined/sky130.lib.spice, and the RC corner that
# section includes (checked against the section by kit::load). Data only:
# `source` returns the dict, in the form spec/brief.tcl uses for `corners`.

dict create \
    tt {liberty tt_025C_1v80 fet tt rc nominal} \
    ss {liberty ss_100C_1v60 fet ss rc nominal} \
    ff {liberty ff_n40C_1v95 fet ff rc nominal}
