* stands in for a corner file of tb/corners.mk in the study script's tests
