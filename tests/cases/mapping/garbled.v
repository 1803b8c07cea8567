// ---------------------------------------------------------------------------
// garbled.v  Design cut off in the middle of a port list
// ---------------------------------------------------------------------------

module garbled (
    input  wire [3:0] a,
    input  wire [3:0]
