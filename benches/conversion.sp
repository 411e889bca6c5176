conversion testbench

*------------------------------------------------------------------------------
* conversion.sp  whole converter at 50 MHz: endpoints, wake-up, fixed inputs
*------------------------------------------------------------------------------

.param vref=1.2
.param tper=20n

.include $ROOT/benches/converter_bench.inc
.include $ROOT/benches/conversion_search.inc
