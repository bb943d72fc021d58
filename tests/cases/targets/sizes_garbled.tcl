# sizes fixture with a broken line, written for the tests
set sized_for {vin 1.3 vout 1.2}
set sizes {ea {n_bias 2
