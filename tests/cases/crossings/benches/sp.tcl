# Stand-in sp bench, a hand-written case for crossings.test

# Print what the runner handed over
foreach name {SIGNOFF_CORNER SIGNOFF_PROCESS SIGNOFF_TEMP SIGNOFF_VDD SIGNOFF_SEED SIGNOFF_CODE} {
    puts "standin sp: $name [expr {[info exists ::env($name)] ? $::env($name) : "unset"}]"
}
set handle [open $::env(SIGNOFF_HEADER)]
set header [read $handle]
close $handle
regexp -line {^\.temp (.*)$} $header -> temperature
puts "standin sp: header .temp $temperature, in [file tail [file dirname $::env(SIGNOFF_DIR)]], from [pwd]"

# Print the figures, with one fault at three crossings
set gain 16.0512
set idd {idd_ma = 14.5580}
switch -- $::env(SIGNOFF_CORNER) {
    slow_0C {
        set gain 15.4999
    }
    res_bcs_hbt_wcs_0C {
        set idd "idd_ma = 14.5580\nidd_ma = 14.5580"
    }
}
puts "gain_db = $gain\ns11_max_db = -21.3489\nk_min = 101.6736\nmu_min = 2.0962\ncm_k_min = 6.1358\ncm_mu_min = 2.0546\nnf_db = 6.3599"
puts "$idd\nvce_max_v = 1.3386\nvout_offset_mv = -0.0000\ntrim_code = 9\ntrim_margin_codes = 6"
if {$::env(SIGNOFF_CORNER) eq "fast_85C"} {
    puts stderr "standin sp: ngspice failed"
    exit 1
}
