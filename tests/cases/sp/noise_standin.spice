* A stand-in of driver_2g4 with 50 ohm terminations, 25.4 ohm of degeneration in the input loop and a noiseless amplifier, a hand-written case for sp.test
.subckt driver_2g4 VCC VSS INP INN OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3
RTP INP VSS 50
RTN INN VSS 50
REP INP sensep 12.7
REN INN sensen 12.7
EP OUTP VSS sensep sensen 5
EN OUTN VSS sensen sensep 5
.ends driver_2g4
