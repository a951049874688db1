# The signed-off cells and their sizes (sourced inside Magic with the
# current folder set to the output folder). The brief's session, with sizes
# from the hand analysis (docs/hand-analysis.md).
irc::pair n -dev nfet_01v8_lvt -w 2 -l 1 -style stacked -name mnp
irc::pair p -dev pfet_01v8_lvt -w 4 -l 0.35 -name mpp
