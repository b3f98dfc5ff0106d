# Documents

doc/cgab_core_layout.png is generated, never drawn by hand: `make layout` runs layout/cgab_core.tcl
in Magic to write build/layout/cgab_core.gds, and layout/snapshot.py renders that GDS in KLayout
(`klayout -zz`). Rebuild it after any change to the layout script.

The wiring capacitance of the RF nets is read from the extracted core. `signoff extract
signoff/cgab_core.toml cgab_core` writes build/extracted/cgab_core.spice, and
`python3 layout/wiring.py` sums every extracted capacitor on each RF net, coupling included, and
splits off the MIMs' own plate parasitics, which it takes from Magic's extraction of each MIM size
alone (so Magic must be on the path).
