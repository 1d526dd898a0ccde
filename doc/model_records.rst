Model records
=============

Written by ``make model-records`` (``scripts/model_records.py``) from the model bench's parameters in signoff run at commit 0d6b565, with 1000 draws of offsets a corner from seed 1. Each draw takes the amplifier's and the buffer's offset and the core's own mismatch, as a fraction of a code, from normal distributions with the sigmas that the model bench measured, and is then trimmed.

Trimmed by the model with the search's rule
-------------------------------------------

=======  =====  ========  ==============  ===============  ==================  ===================  ==============  ============
Corner   Draws  Codes     TC max (ppm/C)  TC 99 % (ppm/C)  27 C error max (%)  Untrimmed sigma (%)  Outside window  Over a limit
=======  =====  ========  ==============  ===============  ==================  ===================  ==============  ============
tt       1000   12 to 23  37.2            31.9             0.397               0.434                0               0           
ss_cold  1000   12 to 23  41.1            34.4             0.398               0.438                0               0           
ff_hot   1000   12 to 23  35.9            31.1             0.399               0.431                0               0           
ss_hot   1000   11 to 22  36.0            27.3             0.399               0.439                0               0           
=======  =====  ========  ==============  ===============  ==================  ===================  ==============  ============

Trimmed by the model to the nominal output at 27 C alone
--------------------------------------------------------

=======  =====  ========  ==============  ===============  ==================  ===================  ==============  ============
Corner   Draws  Codes     TC max (ppm/C)  TC 99 % (ppm/C)  27 C error max (%)  Untrimmed sigma (%)  Outside window  Over a limit
=======  =====  ========  ==============  ===============  ==================  ===================  ==============  ============
tt       1000   11 to 25  43.5            38.3             0.107               0.434                0               0           
ss_cold  1000   11 to 25  47.5            41.9             0.106               0.438                0               0           
ff_hot   1000   10 to 24  45.7            38.9             0.108               0.431                0               0           
ss_hot   1000   10 to 24  44.8            34.3             0.108               0.439                0               0           
=======  =====  ========  ==============  ===============  ==================  ===================  ==============  ============

Trimmed on the transistors by the search (mismatch samples of the same run)
---------------------------------------------------------------------------

=======  =======  ========  ==============  ==================  ===================  ============
Corner   Samples  Codes     TC max (ppm/C)  27 C error max (%)  Untrimmed sigma (%)  Over a limit
=======  =======  ========  ==============  ==================  ===================  ============
tt       30       13 to 20  28.5            0.373               0.453                0           
ss_cold  30       13 to 20  32.3            0.357               0.459                0           
ff_hot   30       12 to 19  27.0            0.381               0.449                0           
ss_hot   30       12 to 19  23.8            0.381               0.459                0           
=======  =======  ========  ==============  ==================  ===================  ============

Inflection after the search's trim (C)
--------------------------------------

=======  ====  =====  ======  =======
Corner   Mean  Sigma  Lowest  Highest
=======  ====  =====  ======  =======
tt       37.3  9.1    -1.6    82.5   
ss_cold  32.3  10.3   -7.8    70.9   
ff_hot   46.0  8.8    8.3     93.7   
ss_hot   39.3  8.9    0.9     95.3   
=======  ====  =====  ======  =======
