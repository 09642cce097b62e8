* A cell without an npn13G2, a hand-written case for sp.test
.subckt top_cell VCC VSS IN OUT
XR1 VCC OUT VSS rppd w=1e-6 l=2e-6 b=0
.ends
