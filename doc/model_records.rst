Model records
=============

Written by ``make model-records`` (``scripts/model_records.py``) from the model bench's parameters in the CI run of commit db336b2 on a clean clone, with 1000 draws of offsets a corner from seed 1. Each draw takes the amplifier's and the buffer's offset and the core's own mismatch, as a fraction of a code, from normal distributions with the sigmas that the model bench measured, and is then trimmed.

Trimmed by the model with the search's rule
-------------------------------------------

=======  =====  ========  ==============  ===============  ==================  ===================  ==============  ============
Corner   Draws  Codes     TC max (ppm/C)  TC 99 % (ppm/C)  27 C error max (%)  Untrimmed sigma (%)  Outside window  Over a limit
=======  =====  ========  ==============  ===============  ==================  ===================  ==============  ============
tt       1000   11 to 23  39.2            29.8             0.400               0.459                0               0           
ss_cold  1000   11 to 23  46.2            35.8             0.396               0.467                0               0           
ff_hot   1000   10 to 22  47.5            28.1             0.400               0.453                0               0           
ss_hot   1000   10 to 22  41.4            28.9             0.399               0.465                0               0           
=======  =====  ========  ==============  ===============  ==================  ===================  ==============  ============

Trimmed by the model to the nominal output at 27 C alone
--------------------------------------------------------

=======  =====  ========  ==============  ===============  ==================  ===================  ==============  ============
Corner   Draws  Codes     TC max (ppm/C)  TC 99 % (ppm/C)  27 C error max (%)  Untrimmed sigma (%)  Outside window  Over a limit
=======  =====  ========  ==============  ===============  ==================  ===================  ==============  ============
tt       1000   10 to 24  45.5            36.2             0.107               0.459                0               0           
ss_cold  1000   10 to 24  52.7            41.7             0.106               0.467                0               1           
ff_hot   1000   9 to 23   54.6            37.6             0.108               0.453                0               2           
ss_hot   1000   9 to 23   48.1            36.5             0.108               0.465                0               0           
=======  =====  ========  ==============  ===============  ==================  ===================  ==============  ============

Trimmed on the transistors by the search (mismatch samples of the same run)
---------------------------------------------------------------------------

=======  =======  ========  ==============  ==================  ===================  ============
Corner   Samples  Codes     TC max (ppm/C)  27 C error max (%)  Untrimmed sigma (%)  Over a limit
=======  =======  ========  ==============  ==================  ===================  ============
tt       30       11 to 18  28.5            0.393               0.453                0           
ss_cold  30       11 to 19  34.9            0.392               0.460                0           
ff_hot   30       11 to 17  22.4            0.400               0.447                0           
=======  =======  ========  ==============  ==================  ===================  ============

Inflection after the search's trim (C)
--------------------------------------

=======  ====  =====  ======  =======
Corner   Mean  Sigma  Lowest  Highest
=======  ====  =====  ======  =======
tt       32.0  9.5    -13.6   92.0   
ss_cold  29.2  10.8   -18.6   76.0   
ff_hot   35.8  12.8   -4.1    114.7  
ss_hot   35.3  10.3   -6.0    99.1   
=======  ====  =====  ======  =======
