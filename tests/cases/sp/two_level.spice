* Two-level netlist, a hand-written case for sp.test
* The top cell holds a child cell, a kit resistor and npn13G2 devices of
* its own. The child reaches a top port, a top inner net, a global net,
* ground by two names and a net of its own.
.global vbus

.subckt top_cell VCC VSS IN OUT
XR1 VCC mid VSS rppd w=1e-6 l=2e-6 b=0
XQTOP mid IN VSS VSS npn13G2 Nx = 4
Xchild OUT mid
+ VSS child_cell
.ends top_cell

** the child cell, after its user as xschem writes it
.subckt child_cell A B GROUND params: gain=2
XQ1 A B inner GROUND npn13G2 Nx=1 ; inline comment
XQ2 inner vbus 0 gnd npn13G2 Nx=1 $ another comment
XR2 inner GROUND GROUND rppd w=1e-6 l=1e-6 b=0
.ends
