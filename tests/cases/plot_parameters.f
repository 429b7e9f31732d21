+define+ZT=2530.4014
+define+OMEGA0=881766787
+define+Q=0.724297094
+define+RQ=19.983942
+define+CPD=1e-12
+define+VSWING=0.466566626
+define+TRIM_STEP=0.000972565625
+define+VOUT=0.5035
+define+OFFSET=9.61854e-05
+define+STEP=2e-11
+define+VCM=0.6
