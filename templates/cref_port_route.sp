* cref port fixture @NAME@: an I/O cell pin-access route, one lossy
* transmission-line section (LTRA) of @LINELEN@ m; per unit length
* R @LINE_R@ ohm/m, L @LINE_L@ H/m, C @LINE_C@ F/m, G = 0.
.model @NAME@_line ltra r=@LINE_R@ l=@LINE_L@ g=0 c=@LINE_C@ len=@LINELEN@
.subckt @NAME@ p d
Oline p 0 d 0 @NAME@_line
.ends @NAME@
