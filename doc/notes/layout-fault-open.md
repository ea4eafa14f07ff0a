# The first planted layout fault opened a drain instead of moving it

The first patch of the layout fault sent the riser of the first U1 unit in a row to the U2 track of that row. LVS refused it, but not as planned: it reported S4 one unit short and a new net holding one drain, with S5 unchanged. A row's track starts at the leftmost unit of its section, and in that row the U1 unit lay left of every U2 unit, so its via landed where no U2 track ran and the drain was left open.

The patch now picks a U1 unit to the right of the row's first U2 unit. LVS then reports S4 one source/drain short and S5 one over, and the script's own report shows 15 units on S4 and 17 on S5, which is the fault that the plan describes.
