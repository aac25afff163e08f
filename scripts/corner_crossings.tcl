# the corner crossings: name process temp vdd vdda passives
set crossings {
    {slow_hot ss 85 1.14 3.0 wcs}
    {fast_cold ff -40 1.26 3.6 bcs}
    {fast_hot_low ff 85 1.14 3.0 bcs}
    {ss_bcs ss -40 1.14 3.0 bcs}
    {ff_wcs ff 85 1.26 3.6 wcs}
    {sf_cold sf -40 1.14 3.0 typ}
    {sf_cold_high sf -40 1.14 3.6 typ}
    {sf_hot sf 85 1.26 3.6 typ}
    {fs_cold fs -40 1.14 3.0 typ}
    {fs_cold_high fs -40 1.14 3.6 typ}
    {fs_hot fs 85 1.26 3.6 typ}
    {fs_typical fs 27 1.2 3.3 typ}
}

# the crossings as [[corner]] tables of a configuration
proc crossing_corners {crossings} {
    set text ""
    foreach crossing $crossings {
        lassign $crossing name process temp vdd vdda passives
        append text "\n\[\[corner\]\]\nname = \"$name\"\nprocess = \"$process\"\nvdd = $vdd\ntemp = $temp\n"
        append text "res = \"$passives\"\ncap = \"$passives\"\nhbt = \"$passives\"\nparams = {vdda = $vdda}\n"
    }
    return $text
}
