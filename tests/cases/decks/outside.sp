* bench that reaches out of the project
.include ../elsewhere/part.spice
.end
