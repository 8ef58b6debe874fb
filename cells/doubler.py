from schematic import Cell

cell = Cell("doubler", [("vin", "inout"), ("vout", "inout"), ("bp_a", "in"), ("bp_b", "in"),
                        ("g3", "in"), ("g4", "in"), ("g5", "in"), ("g6", "in"), ("vss", "inout")])
cell.note("all-PMOS six-phase doubler, after the all-PMOS cell of Ismail (2015), section 4.3.2")
cell.note("every well is switched to the higher of its device's two channel nodes")

sides = {"a": ("b", "bp_a", "g3", "g5"), "b": ("a", "bp_b", "g4", "g6")}
for side, (other, plate, boost, strobe) in sides.items():
    top, gate, reset = f"t{side}", f"gi{side}", f"gr{side}"
    well_out, well_in = f"nwo{side}", f"nwi{side}"

    cell.mim(f"CF{side}", top, plate, w=21, l=21, m=9,
             why="6 pF fly capacitor, 28 mV event step on 100 pF; nine 21 um units, as the kit's MIM generator stops at 30 um")

    cell.pmos(f"MO{side}", d=top, g=f"t{other}", s="vout", b=well_out, w=20, l=0.45,
              why="output switch, 1 kOhm so an event settles in 10 ns")
    cell.pmos(f"MOW{side}", d=well_out, g="vout", s=top, b=well_out, w=1, l=0.45, why="well to top plate")
    cell.pmos(f"MOV{side}", d=well_out, g=top, s="vout", b=well_out, w=1, l=0.45, why="well to output")

    cell.pmos(f"MI{side}", d=top, g=gate, s="vin", b=well_in, w=20, l=0.45,
              why="input switch, refills a drop of 0.5 V in 10 ns")
    cell.pmos(f"MIW{side}", d=well_in, g="vin", s=top, b=well_in, w=1, l=0.45, why="well to top plate")
    cell.pmos(f"MIV{side}", d=well_in, g=top, s="vin", b=well_in, w=1, l=0.45, why="well to input")
    cell.mim(f"CB{side}", gate, boost, w=12, l=12, why="0.22 pF boost, four times the switch gate")
    cell.pmos(f"MF{side}", d=gate, g="vin", s=top, b=well_in, w=2, l=0.45,
              why="follower holds the gate at the top plate while it is high")
    cell.pmos(f"MR{side}", d=gate, g=reset, s="vin", b=well_in, w=2, l=0.45,
              why="resets the gate to the stage input before the boost step")
    cell.mim(f"CR{side}", reset, strobe, w=5, l=5,
             why="38 fF strobe, ten times the reset gate; the strobe swings vdd, because one vpump step cannot pull the gate below two thresholds at 1.2 V")
    cell.pmos(f"MFR{side}", d=reset, g="vin", s=top, b=well_in, w=1, l=0.45,
              why="follower keeps the reset switch off while the top is high")
    cell.pmos(f"MK{side}", d=reset, g=top, s="vin", b=well_in, w=0.3, l=1,
              why="weak keeper lifts the reset node to the input while the top is a threshold below it, so a reset node left low from power-up cannot hold the reset switch on")
    cell.pmos(f"MTC{side}", d=top, g=top, s="vin", b=well_in, w=1, l=0.45,
              why="clamps the top a threshold below the input, so a top left low refills and its reset node recovers")


cell.pmos("MD", d="vout", g="vout", s="vin", b="nwd", w=4, l=0.45,
          why="precharge diode keeps vout within a threshold of vin")
cell.pmos("MDI", d="nwd", g="vout", s="vin", b="nwd", w=1, l=0.45, why="well to input while the input is higher")
cell.pmos("MDO", d="nwd", g="vin", s="vout", b="nwd", w=1, l=0.45, why="well to output")
