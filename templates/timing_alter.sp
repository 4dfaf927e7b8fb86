alter @ELEMENT@ = @VALUE@
