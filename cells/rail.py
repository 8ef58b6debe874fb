from schematic import Cell

cell = Cell("rail", [("vref", "in"), ("vfb", "in"), ("nbias", "in"), ("vpump", "inout"), ("vsense", "in"),
                     ("vdd", "inout"), ("vss", "inout")])
cell.note("pump rail, vpump = vref + vfb + 0.3 V, so the pump starts weak and strengthens as the output rises")
cell.note("two PMOS pairs share one output, so vpump/2 settles at the mean of vref and vfb")
cell.note("CC returns vpump to the gate through the cascode node sx, a fast pull-down on a rail dip (indirect compensation)")
cell.note("C1 adds a smaller share through the mirror node na")
cell.note("vsense is tied to vpump at the level above and kept apart only to break the loop in its bench")

cell.rhigh("R1", "vsense", "vhalf", w=0.5, l=406, why="1.2 MOhm, the divider is the 1 uA least load")
cell.rhigh("R2", "vhalf", "vss", w=0.5, l=406, why="equal half, ratio 0.5")
cell.nmos("MOF", d="vhalf", g="nbias", s="vss", b="vss", w=1, l=16,
          why="a quarter unit, 0.25 uA through R1 and R2 in parallel lifts vpump 0.3 V, so the input switches' gate reset works from the first event at slow_cold")
cell.mim("C4", "vsense", "vhalf", w=10, l=10,
         why="0.15 pF across R1, offsets the pair gates at vhalf and leads the phase near the unity gain")

cell.nmos("MB1", d="pbias", g="nbias", s="vss", b="vss", w=1, l=4, why="unit, 1 uA into the tail mirror")
cell.pmos("MB2", d="pbias", g="pbias", s="vdd", b="vdd", w=2, l=2, why="tail mirror master")
cell.pmos("MT1", d="tail1", g="pbias", s="vdd", b="vdd", w=4, l=2, why="twice the master, 2 uA tail for the loop gain bandwidth")
cell.pmos("MT2", d="tail2", g="pbias", s="vdd", b="vdd", w=4, l=2, why="twice the master, 2 uA tail")

cell.pmos("MA", d="na", g="vref", s="tail1", b="tail1", w=1, l=20,
          why="long PMOS pair, gm near 2 uS at 1 uA and a wide linear range, takes inputs down to 0 V")
cell.pmos("MB", d="nb", g="vhalf", s="tail1", b="tail1", w=1, l=20, why="pair with vref")
cell.pmos("MC", d="na", g="vfb", s="tail2", b="tail2", w=1, l=20, why="pair with vfb, which starts at 0 V")
cell.pmos("MD", d="nb", g="vhalf", s="tail2", b="tail2", w=1, l=20, why="pair with vfb")

cell.nmos("MNA", d="na", g="na", s="vss", b="vss", w=8, l=4,
          why="sum of the reference sides, wide, so na is near 46 kOhm as C1's current buffer")
cell.nmos("MNB", d="nb", g="nb", s="vss", b="vss", w=8, l=4, why="sum of the feedback sides, matches MNA")
cell.nmos("MNB2", d="sx", g="nb", s="vss", b="vss", w=4, l=4,
          why="sinks half the feedback sum from the gate, so the gate stage draws 1 uA")
cell.nmos("MNX", d="gate", g="nb", s="sx", b="vss", w=8, l=0.5,
          why="self-cascode on MNB2, sixteen times its W/L, so sx sits near 0.1 V and takes CC's current at low impedance")
cell.nmos("MNA2", d="sy", g="na", s="vss", b="vss", w=4, l=4, why="half the reference sum and of C1's current to the PMOS mirror")
cell.nmos("MNY", d="up", g="na", s="sy", b="vss", w=8, l=0.5,
          why="matches MNX, so both halves of the gate stage sink at the same drain voltage and vpump keeps its set point")
cell.pmos("MP1", d="up", g="up", s="vdd", b="vdd", w=2, l=2, why="mirror, long for gain")
cell.pmos("MP2", d="gate", g="up", s="vdd", b="vdd", w=2, l=2, why="sources the reference sum into the gate")

cell.pmos("M6", d="vpump", g="gate", s="vdd", b="vdd", w=60, l=0.45, ng=6,
          why="pass device, 600 uA of start-up current at 0.6 V dropout, slow_cold")
cell.mim("CC", "vpump", "sx", w=14, l=14,
         why="0.29 pF, a rail dip lifts MNX's gate-source voltage and pulls the gate down within the event, unity gain 170 to 400 kHz")
cell.mim("C1", "vpump", "na", w=10, l=10,
         why="0.15 pF, half its current reaches the gate through the mirror, adds about 7 deg at tt")
cell.mim("C2", "vpump", "vss", w=163, l=163, why="40 pF reservoir, an event dips the rail by about 0.2 V")
cell.wire("C3", "gate", "vss", "20f", why="estimated gate wiring")
