# The signed-off cells and their sizes (sourced inside Magic with the
# current folder set to the output folder): the brief's session, with the
# sizes the hand analysis chose (docs/hand-analysis.md, spec/curmon.spec).
# The mirror unit: stacked pair nfet_01v8_lvt W=1 L=20 per device; the
# brief's example -w 2 -l 1 misses the Monte Carlo ratio row (worst of 40
# runs 27 %) and the compliance row (10.5 %).
irc::pair n -dev nfet_01v8_lvt -w 1 -l 20 -style stacked -name mnp
irc::mirror -unit mnp -ratio 1:4 -pattern ABBA -dummies 1 -name mir4
irc::ring ptap -around mir4 -width 0.5
irc::pair p -dev pfet_01v8_lvt -w 4 -l 0.35 -name mpp
# curmon, the whole block (block_layout.tcl): pass array 2000 fingers with a
# centre replica, bias mirror in a p-tap ring, comparator pairs in n-tap rings,
# logic, MIM caps; views from irc::curmon_views.
irc::block curmon -iref 10u -replica 1:2000 -name curmon
