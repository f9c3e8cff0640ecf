# Fixed MIM after the gain trim

With the gain trim nulling Go, the slow corners lose the gain that their lossless cells had
given them and their cutoff falls. With 4, 48 and 4 fixed MIM units a side on nodes 1, 2 and 3 and
the extracted ladder, ss_1v71_0c trimmed at code 0 to 229.6 MHz (signoff sim filter at
ss_1v71_0c), below the row cutoff_trimmed (237.6 MHz). This is the widening of the spread that
the design review found (finding 17).

Fix: 2, 42 and 2 units a side. ss_1v71_0c then trims to 245.5 MHz at code 0 and ff_1v89_0c to
278.3 MHz at code 31 (doc/notes/gain_trim.md). One unit a side on the end nodes would move a
little more, but the layout script's common-centroid placement needs two units per node and side.
