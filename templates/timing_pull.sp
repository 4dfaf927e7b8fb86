* @ID@: resistor from the output to the rail opposite its driven level
R@ID@ @ID@_@OUT@ @RAIL@ 1meg
