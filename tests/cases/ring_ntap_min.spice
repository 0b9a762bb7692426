* ring_ntap_min: closed ntap ring, one contact row, the narrowest opening
.subckt ring_ntap_min VDD
.ends
