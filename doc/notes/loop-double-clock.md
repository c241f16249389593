# Loop deck: the logic counted two REF edges for one

With the adc_bridge thresholds set apart (0.4 and 0.6 of VDD), every REF edge reached Icarus as 0 to X and then X to 1, and the logic took both as rising edges. Its vote pipeline ran two steps for each REF cycle, so the vote taken at the launch edge after FORCE was counted and the code moved the wrong way at the start. It showed in the loop bench at tt as a fine code step on the first cycle after release, and in a debug copy of the wrapper that printed each edge. The bridges now use one threshold at VDD/2, which gives one event an edge.
