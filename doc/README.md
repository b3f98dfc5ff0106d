# Documents

doc/cgab_core_layout.png is generated, never drawn by hand: `make layout` runs layout/cgab_core.tcl
in Magic to write build/layout/cgab_core.gds, and layout/snapshot.py renders that GDS in KLayout
(`klayout -zz`). Rebuild it after any change to the layout script.
