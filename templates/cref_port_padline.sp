* cref port fixture @NAME@: probe pad then access line, each a lossy
* transmission-line section (LTRA, exact in AC).  Per unit length: R ohm/m,
* L H/m, C F/m; G = 0.  Pad: square, side @PADLEN@ m; line: @LINELEN@ m.
.model @NAME@_pad ltra r=@PAD_R@ l=@PAD_L@ g=0 c=@PAD_C@ len=@PADLEN@
.model @NAME@_line ltra r=@LINE_R@ l=@LINE_L@ g=0 c=@LINE_C@ len=@LINELEN@
.subckt @NAME@ p d
Opad p 0 m 0 @NAME@_pad
Oline m 0 d 0 @NAME@_line
.ends @NAME@
