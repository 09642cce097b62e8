# Stand-in lsig bench, a hand-written case for crossings.test

# Print the figures, with one fault at two crossings
puts "standin lsig: [file tail $::env(SIGNOFF_DIR)] at $::env(SIGNOFF_CORNER)"
switch -- $::env(SIGNOFF_CORNER) {
    res_bcs_hbt_wcs_85C {
        puts "op1db_dbm = 0.5000"
    }
    res_wcs_hbt_bcs_85C {
        puts "op1db_dbm = -0.0001\noip3_dbm = 10.2000"
    }
    default {
        puts "op1db_dbm = 0.5000\noip3_dbm = 10.2000"
    }
}
