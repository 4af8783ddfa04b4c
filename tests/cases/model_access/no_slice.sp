Slice read that lost its slice
.include "pattern.spice"
.end
