[[corner]
name = "ss_1v8_0c"
process = ss
