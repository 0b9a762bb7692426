* ring_ntap2_min: closed ntap ring, two contact rows, the smallest opening
.subckt ring_ntap2_min VDD
.ends
