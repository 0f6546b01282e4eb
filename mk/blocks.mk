# mk/blocks.mk - the blocks: the one list. A block NAME is a set of files:
#   xschem/NAME.sch, xschem/NAME.sym   schematic and symbol
#   spec/NAME.yaml                      its rows (limits), bench plans, operating point
#   cace/NAME.yaml, cace/templates/NAME/*.sch   CACE datasheet and xschem benches
#   docs/NAME.md                        its datasheet text
#   magic/norgen/NAME.tcl               generator, when it is laid out (a layout
#                                       cell of the same name in mk/layout.mk)
# Adding a block is adding its files and its name here.
BLOCKS := sample_branch ota adb

# blocks with a layout (their name is also a layout cell of mk/layout.mk,
# read after this file: hence the recursive =)
LAID_OUT = $(filter $(BLOCKS),$(LAYOUT_CELLS))
