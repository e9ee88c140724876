* kit.test closure case: nested includes relative to the including file,
* a .lib FILE SECTION reference, a section definition (not a reference).
.include "sub/a.spice"
.inc sub/a.spice
.lib 'lib.spice' typ
