* ring_ntap2: closed ntap ring, two contact rows
.subckt ring_ntap2 VDD
.ends
