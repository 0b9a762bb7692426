# Pattern parser

package require gossamer

test pattern-1 {counts of the 1:8 core} -body {
    dict get [gossamer::pattern::parse {BBB BAB BBB}] counts
} -result {B 8 A 1}

test pattern-2 {both letters of the 1:8 core sit on the centre} -body {
    dict get [gossamer::pattern::parse {BBB BAB BBB}] centroids
} -result {B {1.0 1.0} A {1.0 1.0}}

test pattern-3 {unit positions are column and row, row 0 on top} -body {
    dict get [gossamer::pattern::parse {DABD DBAD}] units A
} -result {{1 0} {2 1}}

test pattern-4 {one row with its letters side by side is refused} -body {
    gossamer::pattern::parse {AABB}
} -returnCodes error -result {pattern letters do not share one centroid: A at column 0.5, row 0, B at column 2.5, row 0}

test pattern-5 {rows of unequal length are refused, naming the row} -body {
    gossamer::pattern::parse {BBB BA BBB}
} -returnCodes error -result {pattern row 2 'BA' has 2 units, but row 1 has 3}

test pattern-6 {a garbled pattern is refused, naming the row} -body {
    gossamer::pattern::parse {BBB B#B BBB}
} -returnCodes error -result {pattern row 2 'B#B' holds a letter other than A to H and D}

test pattern-7 {lower-case letters are refused} -body {
    gossamer::pattern::parse {dabd}
} -returnCodes error -match glob -result {pattern row 1 'dabd'*}

test pattern-8 {an empty pattern is refused} -body {
    gossamer::pattern::parse {  }
} -returnCodes error -result {pattern is empty}

test pattern-9 {a pattern of dummies only is refused} -body {
    gossamer::pattern::parse {DDD DDD}
} -returnCodes error -match glob -result {*has no device letters}

test pattern-10 {a letter skipped in the order is refused} -body {
    gossamer::pattern::parse {ACCA}
} -returnCodes error -match glob -result {pattern uses C but not B*}

test pattern-11 {a border that is not all dummies is refused where dummies are needed} -body {
    gossamer::pattern::parse {DDDDD DBBBD DBABD DBBBD DDBDD} 1
} -returnCodes error -result {pattern row 5 'DDBDD' is on the border and must be all dummies}

test pattern-12 {a row that does not end in a dummy is refused where dummies are needed} -body {
    gossamer::pattern::parse {DDDDD DBBBD DBABB DBBBD DDDDD} 1
} -returnCodes error -result {pattern row 3 'DBABB' must start and end with a dummy}

test pattern-13 {a row that does not end in a dummy is taken without a border rule} -body {
    dict get [gossamer::pattern::parse {BBABB}] counts
} -result {B 4 A 1}

test pattern-14 {the 5x5 array has 16 dummies} -body {
    dict get [gossamer::pattern::parse {DDDDD DBBBD DBABD DBBBD DDDDD} 1] counts D
} -result 16
