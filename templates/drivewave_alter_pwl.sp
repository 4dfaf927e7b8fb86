alter @v@ID@[pwl] = [ @PWL@ ]
