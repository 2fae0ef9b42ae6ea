.options method=gear cshunt=1e-16 chgtol=1e-16
