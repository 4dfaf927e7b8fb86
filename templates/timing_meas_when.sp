meas tran @NAME@ when v(@NODE@)=@LEVEL@ cross=1 td=@TD@
