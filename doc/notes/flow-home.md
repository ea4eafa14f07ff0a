# Flow tools writing outside the work folder

The first version of flow/brace_logic_flow.sh passed HOME on to the flow unchanged, and the flow's tools wrote into it. With HOME set to an empty folder, Yosys wrote its command history to .local/state/yosys and KLayout (the flow's GDS merge) created a .klayout tree there. With HOME set to an empty string, both wrote the same folders at the root of the file system, outside the project and the work folder.

The script now sets HOME to a folder of its own in the work folder (home/, emptied at each run) before it calls the flow. Runs with HOME empty, unset or normal now write nothing outside the work folder, and give the same figures.
