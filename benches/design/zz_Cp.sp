anktdc acceptance sweep
.param force=0 stop_first=-100p stop_step=60p
.include /work/main/build/scratch/body_Cp.inc
