* figures of one noise run; $suffix names the pass
.control
* noise figure against the source resistor at the run temperature
let kelvin = 273.15 + @rsource[temp]
let source_density = 4*1.380649e-23*kelvin*50
let nf_10g_db = 10*log10(inoise_spectrum^2/source_density)
let onoise_10g_nv = onoise_spectrum*1e9
echo "nf_10g_db$suffix = $&nf_10g_db"
echo "onoise_10g_nv$suffix = $&onoise_10g_nv"
.endc
