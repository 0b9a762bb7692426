# Self-cascode pair: a bottom device (triode) and a top device (saturated)
# of one type on one gate, drawn as a row of the mirror's self-cascode units
# between dummies.  Every unit has the bottom's fingers at both ends and the
# top's in the middle, so both devices share the row's centre.

proc gossamer::scm {cell params} {
    set params [mos_group_ring $params]
    set params [check_params scm $params {
        device         {kind device families mos}
        w              {kind size axis w}
        l_bottom       {kind size axis l}
        l_top          {kind size axis l}
        fingers_bottom {kind count default 2}
        fingers_top    {kind count default 2}
        units          {kind count default 2}
        ring           {kind ring taps {ptap ntap}}
    }]
    mos_ring_polarity scm $params
    set strip [scm_strip scm $params]
    set layout [pattern::parse D[string repeat A [dict get $params units]]D 0 1]
    set nets [dict create A [dict create drain D gate G middle M]]
    return [draw_mos_group $cell scm $params $layout $nets $strip {G D M S}]
}
