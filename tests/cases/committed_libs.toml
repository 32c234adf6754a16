# the committed Liberty files of every built cell at tt, for the unit tests of the mapped design
[[corner]]
name = "tt"
lib = [
    "liberty/tt/sg13g2_inv_1.lib",
    "liberty/tt/sg13g2_nand2_2.lib",
    "liberty/tt/sg13g2_a21oi_1.lib",
    "liberty/tt/sg13g2_mux2_1.lib",
    "liberty/tt/sg13g2_xor2_1.lib",
    "liberty/tt/sg13g2_ebufn_2.lib",
    "liberty/tt/tecapa_schmitt_1.lib",
    "liberty/tt/tecapa_schmitt_cascade_1.lib",
]

# a cell that no build writes
[[corner]]
name = "ss"
lib = [
    "liberty/ss/sg13g2_nor2_1.lib",
]
