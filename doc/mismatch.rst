Mismatch runs
=============

Made by `make mismatch` (thirlo/mismatch.py) from fixed-seed runs with the kit's mismatch models at
each corner, on ring 1's extracted netlist and the other blocks' schematics. A failed run shows its
message in place of figures.

tuning
------

.. list-table::
   :header-rows: 1

   * - corner
     - fast
     - seed
     - inl_pct
     - eps
     - advance_lo
     - advance_hi
     - width_0
     - width_1
     - width_2
     - width_3
     - width_4
     - width_5
     - width_6
     - width_7
     - width_8
     - width_9
     - width_10
     - width_11
     - width_12
     - width_13
   * - fast
     - 0
     - 1
     - 0.1976
     - 0.01842
     - 3.888
     - 7.577
     - 1.062
     - 0.9567
     - 1.058
     - 0.9512
     - 1.051
     - 0.9486
     - 1.047
     - 0.9157
     - 1.048
     - 0.9484
     - 1.048
     - 0.9555
     - 1.056
     - 0.9545
   * - fast
     - 0
     - 2
     - 0.1929
     - 0.018
     - 3.887
     - 7.592
     - 1.062
     - 0.9469
     - 1.067
     - 0.9465
     - 1.063
     - 0.9479
     - 1.054
     - 0.8958
     - 1.064
     - 0.9251
     - 1.063
     - 0.9717
     - 1.071
     - 0.9214
   * - fast
     - 0
     - 3
     - 0.2021
     - 0.01927
     - 3.766
     - 7.421
     - 1.046
     - 0.9396
     - 1.07
     - 0.93
     - 1.041
     - 0.9128
     - 1.073
     - 0.9386
     - 1.057
     - 0.9436
     - 1.082
     - 0.9693
     - 1.074
     - 0.9228
   * - fast
     - 1
     - 1
     - 0.612
     - 0.06339
     - 3.853
     - 8.025
     - 1.037
     - 0.9666
     - 1.036
     - 0.9721
     - 1.032
     - 0.971
     - 1.029
     - 0.9435
     - 1.025
     - 0.9641
     - 1.03
     - 0.9763
     - 1.04
     - 0.9779
   * - fast
     - 1
     - 2
     - 0.591
     - 0.06063
     - 3.907
     - 8.091
     - 1.037
     - 0.957
     - 1.048
     - 0.967
     - 1.041
     - 0.9772
     - 1.043
     - 0.9246
     - 1.04
     - 0.9435
     - 1.042
     - 0.9955
     - 1.048
     - 0.9366
   * - fast
     - 1
     - 3
     - 0.6286
     - 0.06631
     - 3.759
     - 7.901
     - 1.021
     - 0.9532
     - 1.041
     - 0.9551
     - 1.02
     - 0.9352
     - 1.058
     - 0.9657
     - 1.035
     - 0.9655
     - 1.057
     - 0.9919
     - 1.057
     - 0.9447
   * - slow
     - 0
     - 1
     - 0.4816
     - -0.04395
     - 4.659
     - 8.812
     - 1.054
     - 0.9489
     - 1.043
     - 0.9464
     - 1.048
     - 0.9602
     - 1.05
     - 0.9355
     - 1.04
     - 0.9534
     - 1.046
     - 0.9593
     - 1.049
     - 0.966
   * - slow
     - 0
     - 2
     - 0.4993
     - -0.04566
     - 4.62
     - 8.744
     - 1.087
     - 0.9288
     - 1.072
     - 0.9407
     - 1.038
     - 0.9384
     - 1.077
     - 0.9312
     - 1.055
     - 0.9313
     - 1.042
     - 0.9591
     - 1.059
     - 0.9386
   * - slow
     - 0
     - 3
     - 0.46
     - -0.04326
     - 4.462
     - 8.58
     - 1.024
     - 0.9397
     - 1.06
     - 0.9248
     - 1.028
     - 0.9233
     - 1.095
     - 0.9418
     - 1.045
     - 0.9416
     - 1.076
     - 0.9679
     - 1.092
     - 0.9423
   * - slow
     - 1
     - 1
     - 0.8224
     - -0.07126
     - 4.168
     - 7.653
     - 1.032
     - 0.9691
     - 1.027
     - 0.9703
     - 1.026
     - 0.979
     - 1.024
     - 0.9578
     - 1.024
     - 0.9742
     - 1.027
     - 0.9772
     - 1.027
     - 0.9856
   * - slow
     - 1
     - 2
     - 0.8209
     - -0.07026
     - 4.189
     - 7.638
     - 1.066
     - 0.9524
     - 1.053
     - 0.9632
     - 1.002
     - 0.9578
     - 1.066
     - 0.9642
     - 1.035
     - 0.9619
     - 1.021
     - 0.9671
     - 1.02
     - 0.9706
   * - slow
     - 1
     - 3
     - 0.8161
     - -0.07201
     - 4.054
     - 7.53
     - 1.003
     - 0.9634
     - 1.032
     - 0.9494
     - 1.007
     - 0.9516
     - 1.067
     - 0.9614
     - 1.032
     - 0.9637
     - 1.044
     - 0.9898
     - 1.065
     - 0.9712
   * - tt
     - 0
     - 1
     - 0.1617
     - 0.01626
     - 4.359
     - 8.594
     - 1.058
     - 0.9514
     - 1.048
     - 0.9482
     - 1.051
     - 0.9548
     - 1.052
     - 0.925
     - 1.043
     - 0.9471
     - 1.048
     - 0.9582
     - 1.055
     - 0.9609
   * - tt
     - 0
     - 2
     - 0.1449
     - 0.01459
     - 4.355
     - 8.605
     - 1.068
     - 0.9365
     - 1.067
     - 0.9451
     - 1.062
     - 0.9508
     - 1.061
     - 0.9038
     - 1.059
     - 0.9206
     - 1.056
     - 0.9764
     - 1.076
     - 0.9175
   * - tt
     - 0
     - 3
     - 0.1734
     - 0.01785
     - 4.196
     - 8.388
     - 1.037
     - 0.9345
     - 1.068
     - 0.9292
     - 1.037
     - 0.9144
     - 1.082
     - 0.9442
     - 1.048
     - 0.9436
     - 1.082
     - 0.9714
     - 1.083
     - 0.9255
   * - tt
     - 1
     - 1
     - 0.2628
     - -0.02389
     - 4.37
     - 8.69
     - 1.049
     - 0.9516
     - 1.041
     - 0.9588
     - 1.045
     - 0.9597
     - 1.041
     - 0.9378
     - 1.037
     - 0.9503
     - 1.043
     - 0.9649
     - 1.049
     - 0.9707
   * - tt
     - 1
     - 2
     - 0.2975
     - -0.02734
     - 4.432
     - 8.734
     - 1.065
     - 0.9361
     - 1.061
     - 0.9495
     - 1.043
     - 0.9598
     - 1.07
     - 0.9254
     - 1.051
     - 0.931
     - 1.048
     - 0.9753
     - 1.057
     - 0.9277
   * - tt
     - 1
     - 3
     - 0.2371
     - -0.02147
     - 4.254
     - 8.555
     - 1.027
     - 0.9369
     - 1.051
     - 0.9377
     - 1.029
     - 0.9283
     - 1.079
     - 0.955
     - 1.044
     - 0.949
     - 1.066
     - 0.9791
     - 1.079
     - 0.939

first_stage
-----------

.. list-table::
   :header-rows: 1

   * - corner
     - fast
     - seed
     - words_bad
     - pulses_missing
     - pulses_spurious
     - width_error_max
     - width_deviation_max
     - level_slip_max
     - boundaries_reached
   * - fast
     - 0
     - 1
     - 0
     - 0
     - 0
     - 0.03771
     - 0.01671
     - 0
     - 0
   * - fast
     - 0
     - 2
     - 0
     - 0
     - 0
     - 0.02392
     - 0.008908
     - 0.07214
     - 1
   * - fast
     - 0
     - 3
     - 0
     - 0
     - 0
     - 0.02896
     - 0.02089
     - 0
     - 0
   * - fast
     - 1
     - 3
     - 0
     - 0
     - 0
     - 0.105
     - 0.04549
     - 0
     - 0
   * - fast
     - 1
     - 1
     - 0
     - 0
     - 0
     - 0.1014
     - 0.0392
     - 0.1613
     - 3
   * - fast
     - 1
     - 2
     - 0
     - 0
     - 0
     - 0.1018
     - 0.04055
     - 0
     - 2
   * - slow
     - 1
     - 1
     - 0
     - 0
     - 0
     - 0.2788
     - 0.07967
     - 0.1783
     - 3
   * - slow
     - 1
     - 2
     - 0
     - 0
     - 0
     - 0.2671
     - 0.07204
     - 0.1971
     - 2
   * - tt
     - 1
     - 1
     - 0
     - 0
     - 0
     - 0.1715
     - 0.06276
     - 0.2977
     - 4
   * - tt
     - 1
     - 2
     - 0
     - 0
     - 0
     - 0.1687
     - 0.06086
     - 0.2755
     - 3
   * - slow
     - 0
     - 1
     - 0
     - 0
     - 0
     - 0.08737
     - 0.03038
     - 0.1647
     - 1
   * - slow
     - 0
     - 2
     - 0
     - 0
     - 0
     - 0.08335
     - 0.0265
     - 0.1409
     - 1
   * - slow
     - 0
     - 3
     - 0
     - 0
     - 0
     - 0.0704
     - 0.02253
     - 0.05042
     - 1
   * - slow
     - 1
     - 3
     - 0
     - 0
     - 0
     - 0.2806
     - 0.08561
     - 0.2587
     - 4
   * - tt
     - 0
     - 1
     - 0
     - 0
     - 0
     - 0.02518
     - 0.02665
     - 0
     - 1
   * - tt
     - 0
     - 2
     - 0
     - 0
     - 0
     - 0.01991
     - 0.02069
     - 0.08668
     - 1
   * - tt
     - 0
     - 3
     - 0
     - 0
     - 0
     - 0.02161
     - 0.0134
     - 0.05881
     - 2
   * - tt
     - 1
     - 3
     - 0
     - 0
     - 0
     - 0.1524
     - 0.04045
     - 0.1738
     - 3

ring2
-----

.. list-table::
   :header-rows: 1

   * - corner
     - fast
     - seed
     - advance_min
     - advance_max
     - pulse_gain
     - dither_step
     - rho
     - fit_residual
     - pulse_spill
     - dither_spill
   * - fast
     - 0
     - 1
     - 3.172
     - 7.547
     - 5.656
     - 2.031
     - 2.785
     - 0.06546
     - -0.009965
     - 0.07406
   * - fast
     - 0
     - 2
     - 3.227
     - 7.34
     - 5.13
     - 1.912
     - 2.682
     - 0.05867
     - -0.007549
     - 0.08988
   * - fast
     - 0
     - 3
     - 3.327
     - 7.405
     - 5.055
     - 1.95
     - 2.592
     - 0.05456
     - -0.0111
     - 0.08159
   * - fast
     - 1
     - 1
     - 3.161
     - 6.773
     - 4.73
     - 1.606
     - 2.946
     - 0.09032
     - -0.1322
     - 0.1321
   * - fast
     - 1
     - 2
     - 3.076
     - 6.615
     - 4.542
     - 1.619
     - 2.805
     - 0.09887
     - -0.05918
     - 0.1516
   * - fast
     - 1
     - 3
     - 3.087
     - 6.583
     - 4.457
     - 1.583
     - 2.815
     - 0.0891
     - -0.04944
     - 0.134
   * - slow
     - 0
     - 1
     - 3.202
     - 6.831
     - 4.385
     - 1.75
     - 2.505
     - 0.08108
     - 0.0228
     - 0.07873
   * - slow
     - 0
     - 2
     - 3.32
     - 6.786
     - 4.464
     - 1.576
     - 2.832
     - 0.06722
     - -0.02625
     - 0.0796
   * - slow
     - 0
     - 3
     - 3.402
     - 6.862
     - 4.21
     - 1.627
     - 2.587
     - 0.06581
     - -0.03822
     - 0.05461
   * - slow
     - 1
     - 1
     - 2.946
     - 5.63
     - 3.359
     - 1.211
     - 2.775
     - 0.07917
     - -0.02697
     - 0.07212
   * - slow
     - 1
     - 2
     - 2.946
     - 5.491
     - 3.059
     - 1.154
     - 2.651
     - 0.07435
     - 0.002571
     - 0.06439
   * - slow
     - 1
     - 3
     - 2.94
     - 5.529
     - 2.975
     - 1.156
     - 2.574
     - 0.07086
     - -0.04617
     - 0.06442
   * - tt
     - 0
     - 1
     - 3.212
     - 7.752
     - 5.891
     - 2.053
     - 2.869
     - 0.08472
     - -0.05914
     - 0.05255
   * - tt
     - 0
     - 2
     - 3.367
     - 7.518
     - 5.162
     - 1.913
     - 2.699
     - 0.05923
     - -0.007683
     - 0.06477
   * - tt
     - 0
     - 3
     - 3.484
     - 7.617
     - 5.098
     - 1.955
     - 2.607
     - 0.04897
     - 0.003537
     - 0.07235
   * - tt
     - 1
     - 1
     - 3.318
     - 6.739
     - 4.423
     - 1.552
     - 2.85
     - 0.1105
     - 0.1161
     - 0.1708
   * - tt
     - 1
     - 2
     - 3.317
     - 6.559
     - 4.037
     - 1.513
     - 2.669
     - 0.08569
     - -0.05106
     - 0.09967
   * - tt
     - 1
     - 3
     - 3.305
     - 6.561
     - 4.004
     - 1.499
     - 2.671
     - 0.086
     - 0.02285
     - 0.09685

channel
-------

.. list-table::
   :header-rows: 1

   * - corner
     - fast
     - seed
     - dc_error_pct
     - tone_error_pct
     - start_us
     - power_uw
     - ring2_residual
     - leakage
   * - tt
     - 0
     - 1
     - 0.5931
     - 2.109
     - 14.6
     - 15.25
     - 0.1495
     - -0.1085
   * - tt
     - 0
     - 2
     - failed: residual 0.1584 exceeds 0.15
     - 
     - 
     - 
     - 
     - 
   * - tt
     - 0
     - 3
     - 2.118
     - 1.797
     - 9.601
     - 14.88
     - 0.1337
     - -0.01453
   * - tt
     - 1
     - 1
     - 0.5004
     - 2.151
     - 2.976
     - 49.36
     - 0.1373
     - 0.06914
   * - tt
     - 1
     - 2
     - failed: residual 0.1725 exceeds 0.15
     - 
     - 
     - 
     - 
     - 
   * - tt
     - 1
     - 3
     - 0.09246
     - 3.326
     - 2.476
     - 48.63
     - 0.1319
     - 0.2922
