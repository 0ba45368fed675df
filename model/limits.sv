package limits;
    function automatic real clip(real value, real low, real high);
        if (value < low) return low;
        if (value > high) return high;
        return value;
    endfunction

    // the current of a cell for the voltage it senses, linear for small swings
    function automatic real compress(real value, real scale);
        return scale * $tanh(value / scale);
    endfunction
endpackage
